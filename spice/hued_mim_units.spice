* =============================================================================
* mim_units.spice : arrays of the 125 fF MIM unit
* =============================================================================
*
* W = L = 7.76 um gives 125 fF at the nominal 2 fF/um2 (the kit's model adds
* 0.15 um to each side). c0, the top plate, is the first port.

.subckt hued_mim_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 mult=1 m=1
.ends hued_mim_unit

.subckt hued_mim_x2 top bottom
xu1 top bottom hued_mim_unit
xu2 top bottom hued_mim_unit
.ends hued_mim_x2

.subckt hued_mim_x6 top bottom
xu1 top bottom hued_mim_x2
xu2 top bottom hued_mim_x2
xu3 top bottom hued_mim_x2
.ends hued_mim_x6

.subckt hued_mim_x24 top bottom
xu1 top bottom hued_mim_x6
xu2 top bottom hued_mim_x6
xu3 top bottom hued_mim_x6
xu4 top bottom hued_mim_x6
.ends hued_mim_x24
