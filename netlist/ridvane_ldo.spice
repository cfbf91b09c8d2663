.subckt ridvane_ldo VDD VDDH VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IBIAS VWL STR NBIAS RAILOK VHOLD
xbias VDDH VSS IBIAS NBIAS ridvane_bias
xota VDDH VSS NBIAS VREF FB GATE ridvane_ota
xpass VDDH VSS GATE VWL STR FB T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B NBIAS ridvane_pass

* ROW HOLD
* The hold runs from VHOLD, which the macro ties to the rail, so that a bench can count its rail current with the
* rows.
xvddh VDDH VHOLD VSS NBIAS VREF VDDHOK ridvane_vddhdet
xrailok VHOLD VSS NBIAS VREF FB VDDHOK RAILOK ARMED ridvane_railok

* RAIL SINK
xsink VDDH VWL VSS NBIAS ARMED RAILOK FB VREF VHOLD ridvane_sink

* TRIM SHIFTERS
xtrim0 VDD VDDH VSS TRIM0 T0 T0B NBIAS ridvane_trimls
xtrim1 VDD VDDH VSS TRIM1 T1 T1B NBIAS ridvane_trimls
xtrim2 VDD VDDH VSS TRIM2 T2 T2B NBIAS ridvane_trimls
xtrim3 VDD VDDH VSS TRIM3 T3 T3B NBIAS ridvane_trimls
xtrim4 VDD VDDH VSS TRIM4 T4 T4B NBIAS ridvane_trimls

* RAIL DECOUPLING
* Ten plates of 5.0 pF, 50 pF at typical.
xcrail0 VWL VSS cap_cmim w=57.6u l=57.6u
xcrail1 VWL VSS cap_cmim w=57.6u l=57.6u
xcrail2 VWL VSS cap_cmim w=57.6u l=57.6u
xcrail3 VWL VSS cap_cmim w=57.6u l=57.6u
xcrail4 VWL VSS cap_cmim w=57.6u l=57.6u
xcrail5 VWL VSS cap_cmim w=57.6u l=57.6u
xcrail6 VWL VSS cap_cmim w=57.6u l=57.6u
xcrail7 VWL VSS cap_cmim w=57.6u l=57.6u
xcrail8 VWL VSS cap_cmim w=57.6u l=57.6u
xcrail9 VWL VSS cap_cmim w=57.6u l=57.6u

* ESTIMATED WIRE LOADS
xcvwl VWL VSS cparasitic c=150f
xcgate GATE VSS cparasitic c=20f
xcfb FB VSS cparasitic c=15f
xcrailok RAILOK VSS cparasitic c=20f
xcarmed ARMED VSS cparasitic c=20f
xcvddhok VDDHOK VSS cparasitic c=5f
xcnbias NBIAS VSS cparasitic c=30f
.ends
