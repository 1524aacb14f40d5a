# layout/devices.tcl: writes every device cell of pump5v_core with the kit's own Magic generators
# into build/layout/devices.gds (one instance each; layout/pump5v_core.py reads the cells, places
# and wires them). Sizes are those of cells/pump5v_core.spice; w is the width of one finger.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/devices.tcl
load devices -force
set step 80
source layout/gencell.tcl
# switches (total W = w * nf): MN1/MN2 W = 14, MP1/MP2 W = 30, drain (pumped node) on the inner
# fingers' shared diffusions
dev mn nfet_g5v0d10v5 w 7 l 0.5 nf 2
dev mp pfet_g5v0d10v5 w 7.5 l 0.5 nf 4
# p-well selectors W = 1, L = 1; n-well selectors W = 6
dev mq nfet_g5v0d10v5 w 1 l 1 nf 1
dev ms pfet_g5v0d10v5 w 6 l 0.5 nf 1
# output discharge W = 20
dev mdis nfet_g5v0d10v5 w 5 l 0.5 nf 4
# pump capacitor: 2 x 2 units of 23 x 23 um (the generator clamps a unit at 30 x 30 um)
dev cp cap_mim_m3_1 w 23 l 23 nx 2 ny 2
file mkdir build/layout
gds write build/layout/devices.gds
quit -noprompt
