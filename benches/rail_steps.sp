Ridvane rail steps: trim code changes, a 1 mA load step and a 0.3 V VDDH step, each way
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_ldo.spice

* VDDH steps toward the middle of its range, so it stays inside 3.0 to 3.6 V.
.param vddh_step = {vddh < 3.45 ? 0.3 : -0.3}

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 pwl(0 {vddh} 9.8u {vddh} 9.9u {vddh + vddh_step} 11.4u {vddh + vddh_step} 11.5u {vddh})
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* TRIM CODE
* 00000, then 11111 at 0.2 us, 00000 at 1.8 us, 10000 at 3.8 us, 01111 at 5.0 us and 10000 at 5.8 us
vt0 t0_in 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.8u {vdd} 1.8001u 0 5.0u 0 5.0001u {vdd} 5.8u {vdd} 5.8001u 0)
vt1 t1_in 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.8u {vdd} 1.8001u 0 5.0u 0 5.0001u {vdd} 5.8u {vdd} 5.8001u 0)
vt2 t2_in 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.8u {vdd} 1.8001u 0 5.0u 0 5.0001u {vdd} 5.8u {vdd} 5.8001u 0)
vt3 t3_in 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.8u {vdd} 1.8001u 0 5.0u 0 5.0001u {vdd} 5.8u {vdd} 5.8001u 0)
vt4 t4_in 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1.8u {vdd} 1.8001u 0 3.8u 0 3.8001u {vdd} 5.0u {vdd} 5.0001u 0
+ 5.8u 0 5.8001u {vdd})
xbuf_t0 trim0 t0_in vdd 0 sg13g2_buf_4
xbuf_t1 trim1 t1_in vdd 0 sg13g2_buf_4
xbuf_t2 trim2 t2_in vdd 0 sg13g2_buf_4
xbuf_t3 trim3 t3_in vdd 0 sg13g2_buf_4
xbuf_t4 trim4 t4_in vdd 0 sg13g2_buf_4

* REGULATOR AND LOAD
* The idle rows are left out, as in the regulator bench: 0.8 pF and 52 nA on the rail at tt, and five times the
* cost of the run. The load steps from zero to 1 mA at 6.6 us and back at 8.2 us, with 10 ns edges.
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo
iload vwl 0 pwl(0 0 6.6u 0 6.61u 1m 8.2u 1m 8.21u 0)

.control
set num_threads=1
save v(vwl) v(vddh) v(xldo.gate)
tran 5n 13u
set wr_singlescale
set wr_vecnames
wrdata rail_steps.dat v(vwl) v(vddh) v(xldo.gate)
.endc
.end
