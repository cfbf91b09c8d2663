* Ridvane macro: row path, regulator and trim comparator
.include ridvane_rows.spice
.include ridvane_ldo.spice

.subckt ridvane VDD VDDH VSS A0 A1 A2 A3 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IBIAS CMPEN VTEST CMPOUT VWL
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
xrows VDD VWL VSS A0 A1 A2 A3 EN RAILOK WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 ridvane_rows
xldo VDD VDDH VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IBIAS VWL VWL NBIAS RAILOK VWL ridvane_ldo
xcmp VDD VDDH VSS NBIAS VWL VTEST CMPEN CMPOUT ridvane_cmp
.ends ridvane
