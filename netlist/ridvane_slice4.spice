.subckt ridvane_slice4 VDD VWL VSS A0T A0C A1T A1C A2 A3 HOLD WL0 WL1 WL2 WL3

* ROW 0
xdec0 VDD VSS A0C A1C A2 A3 sel0 ridvane_nand4
xls0 VDD VWL VSS sel0 up0 on0 ridvane_ls
xdrv0 VWL VSS on0 HOLD WL0 ridvane_wldrv

* ROW 1
xdec1 VDD VSS A0T A1C A2 A3 sel1 ridvane_nand4
xls1 VDD VWL VSS sel1 up1 on1 ridvane_ls
xdrv1 VWL VSS on1 HOLD WL1 ridvane_wldrv

* ROW 2
xdec2 VDD VSS A0C A1T A2 A3 sel2 ridvane_nand4
xls2 VDD VWL VSS sel2 up2 on2 ridvane_ls
xdrv2 VWL VSS on2 HOLD WL2 ridvane_wldrv

* ROW 3
xdec3 VDD VSS A0T A1T A2 A3 sel3 ridvane_nand4
xls3 VDD VWL VSS sel3 up3 on3 ridvane_ls
xdrv3 VWL VSS on3 HOLD WL3 ridvane_wldrv
.ends ridvane_slice4
