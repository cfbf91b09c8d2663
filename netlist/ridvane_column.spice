.subckt ridvane_column VDD VWL VSS A0T A0C A1T A1C A2T A2C A3T A3C HOLD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
xslice0 VDD VWL VSS A0T A0C A1T A1C A2C A3C HOLD WL0 WL1 WL2 WL3 ridvane_slice4
xslice1 VDD VWL VSS A0T A0C A1T A1C A2T A3C HOLD WL4 WL5 WL6 WL7 ridvane_slice4
xslice2 VDD VWL VSS A0T A0C A1T A1C A2C A3T HOLD WL8 WL9 WL10 WL11 ridvane_slice4
xslice3 VDD VWL VSS A0T A0C A1T A1C A2T A3T HOLD WL12 WL13 WL14 WL15 ridvane_slice4
.ends ridvane_column
