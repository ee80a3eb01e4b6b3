# the block's own configuration with a layout that is not there
kind = "cells"
kit = "ihp-sg13g2"

[vars]
gds = "build/blocksim-test/none.gds"
out = "build/blocksim-test"

[library]
cells = ["stscl_ring"]

[[cell]]
name = "stscl_ring"
row = false
layout = "$gds"
schematic = "$out/stscl_ring.spice"
