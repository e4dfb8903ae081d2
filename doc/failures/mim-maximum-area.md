# CL over the MIM area limit

CL, the 86.8 um square cap_cmim across the mixer loads, failed the kit's DRC rule MIM.g, which allows at most 5625 um2 in one MIM device. It is now two units of 61.4 um square (7540 um2 in all, 0.08% above the old area) in both the schematic and the layout, because LVS merges parallel MIMs by area and perimeter and compares them with the schematic's units.
