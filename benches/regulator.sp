Ridvane regulator: load and line regulation, rejection of VDDH and rail noise at code 10000
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_ldo.spice

* KLU gives wrong .noise results, so this deck selects Sparse.
.options sparse

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 dc {vddh} ac 1
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* UNTRIMMED CODE 10000
xbuf_t0 trim0 0 vdd 0 sg13g2_buf_4
xbuf_t1 trim1 0 vdd 0 sg13g2_buf_4
xbuf_t2 trim2 0 vdd 0 sg13g2_buf_4
xbuf_t3 trim3 0 vdd 0 sg13g2_buf_4
xbuf_t4 trim4 vdd vdd 0 sg13g2_buf_4

* REGULATOR AND LOAD
* The idle rows are left out: on the rail they are 0.8 pF beside the 50 pF of MIM and 52 nA at tt, and with them
* every analysis of this deck costs five times as much.
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo
iload vwl 0 dc 0

* Rejection comes from the same noise analysis: ngspice refers the rail noise to VDDH through the transfer from
* VDDH to the rail, so the ratio of output to input noise is that transfer. The summary of every device's share goes
* to a file, because the names of the shares hold dots that a let reads as a plot name.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc iload 0 1m 50u
wrdata regulator_load.dat v(vwl)
destroy all

dc vvddh 3.0 3.6 0.05
wrdata regulator_line.dat v(vwl)
destroy all

noise v(vwl) vvddh dec 20 10 100meg 1
print all > regulator_noise_total.txt
setplot previous
wrdata regulator_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
