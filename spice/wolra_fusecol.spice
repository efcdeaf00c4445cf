* =============================================================================
* wolra_fusecol.spice  Data column with its fuse heads
* =============================================================================

* Each link reaches li1 through a head of eight poly contacts at each end. The
* kit's res_generic_po has no heads and a C-only extraction adds no contact
* resistance, so both heads of a cell (2 x rcp1/8) sit here in series with its
* lower end. The link has no other connection, so the order in the series does
* not matter.

.subckt wolra_fusecol VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL
+ FL0 FL1 FL2 FL3 FL4 FL5 FL6 FL7

xcol VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL
+    LINK0 LINK1 LINK2 LINK3 LINK4 LINK5 LINK6 LINK7 wolra_col

* Heads
rhead0 LINK0 FL0 {rcp1/4}
rhead1 LINK1 FL1 {rcp1/4}
rhead2 LINK2 FL2 {rcp1/4}
rhead3 LINK3 FL3 {rcp1/4}
rhead4 LINK4 FL4 {rcp1/4}
rhead5 LINK5 FL5 {rcp1/4}
rhead6 LINK6 FL6 {rcp1/4}
rhead7 LINK7 FL7 {rcp1/4}

.ends wolra_fusecol
