[[spec]]
name = "conversion_gain"
about = "Conversion gain (transistors)"

[[spec]]
name = "output_compression"
about = "Output 1 dB compression point (model)"

[[spec]]
name = "detector_step"
about = "Detector output change (schematic)"

[[spec]]
name = "logic_bench"
about = "Failed checks"
