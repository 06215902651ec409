* a netlist without the blocks
