* leaf cells as netlisted from their schematics
.include ../build/netlist/mirror_core.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/reset_clamp.spice
.include ../build/netlist/branch_10f.spice
.include ../build/netlist/branch_50f.spice
.include ../build/netlist/branch_100f.spice
.include ../build/netlist/trim_dac.spice
.include ../build/netlist/follower.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/level_up.spice
.include ../build/netlist/level_down.spice
.include ../build/netlist/bias.spice
