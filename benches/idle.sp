Ridvane idle: rail current into the rows and the row hold with every row deselected
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_rows.spice
.include ../netlist/ridvane_ldo.spice
.include lib/ridvane_array.sp

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
edrive vdd_drive 0 vdd 0 1
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* EN LOW, ADDRESS 0, UNTRIMMED CODE
xbuf_a0 a0 0 vdd_drive 0 sg13g2_buf_4
xbuf_a1 a1 0 vdd_drive 0 sg13g2_buf_4
xbuf_a2 a2 0 vdd_drive 0 sg13g2_buf_4
xbuf_a3 a3 0 vdd_drive 0 sg13g2_buf_4
xbuf_en en 0 vdd_drive 0 sg13g2_buf_4
xbuf_t0 trim0 0 vdd_drive 0 sg13g2_buf_4
xbuf_t1 trim1 0 vdd_drive 0 sg13g2_buf_4
xbuf_t2 trim2 0 vdd_drive 0 sg13g2_buf_4
xbuf_t3 trim3 0 vdd_drive 0 sg13g2_buf_4
xbuf_t4 trim4 vdd_drive vdd_drive 0 sg13g2_buf_4

* REGULATOR SPLIT FROM THE ROWS AND THE ROW HOLD AT THE RAIL
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl_rows ridvane_ldo
vrows vwl vwl_rows 0
xrows vdd vwl_rows 0 a0 a1 a2 a3 en railok wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ridvane_rows
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 ridvane_array

.control
set num_threads=1

* The hold has one DC state at a regulated rail, disarmed, so the run starts there and the transient shows that it
* stays there. A hold still armed in the window would add its comparator's 1.3 uA, so the run fails instead.
tran 10n 2u
meas tran rail_a avg i(vrows) from=1u to=2u
meas tran vwl_v avg v(vwl) from=1u to=2u
meas tran railok_v min v(railok) from=1u to=2u
if railok_v > 0.9*vwl_v
else
  echo "idle: the row hold is armed"
  quit 1
end
let rail_ua = rail_a * 1e6
echo "rail_ua = $&rail_ua"
echo "vwl_v = $&vwl_v"
.endc
.end
