* an empty corner header
