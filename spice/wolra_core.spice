* =============================================================================
* wolra_core.spice  Drawn core: column, reference, latch, strobe, driver
* =============================================================================

* The core that is drawn in Magic: one data column beside the reference
* column, one sense latch with the strobe, and one word-line driver. The other
* word lines, the precharge gate lines and the row source lines are ports,
* driven or modelled outside.

.subckt wolra_core VDDD VDDS VSS EN QUIET WL_EN0 VBN VBP PRE_BF PRE_BQ
+ WL1 WL2 WL3 WL4 WL5 WL6 WL7 ARM Q QB VALID FL0 FL1 FL2 FL3 FL4 FL5 FL6 FL7
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7

xwldrv0 VDDD VSS EN WL_EN0 QUIET VBN VBP WL0 wolra_wldrv
xcol    VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL
+       FL0 FL1 FL2 FL3 FL4 FL5 FL6 FL7 wolra_fusecol
xrefcol VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BLR
+       SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 wolra_refcol
xsa     VDDS VSS HOLD STB BL BLR Q QB wolra_sa
xstrobe VDDS VSS BLR ARM HOLD STB VALID wolra_strobe

* Estimated wiring between the cells, as in the array: the driver's jog to
* the column, the bitline drops with the bitline stub, BLR's route to the
* latch taps and the detector, and the strobe lines to the latch row
cwl0  WL0  VSS 1f
cbl   BL   VSS 8f
cblr  BLR  VSS 24f
chold HOLD VSS 5f
cstb  STB  VSS 5f

.ends wolra_core
