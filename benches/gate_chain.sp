* Kit gate chain delay at 0.9 V and 1.08 V, slow corner

* This deck runs outside signoff's corners, so it loads the kit's slow MOS
* models (cornerMOSlv.lib, section mos_ss) and the kit's standard-cell netlist
* itself, and sets its own supply and temperature.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

.param supply=1.08

* supply
VDD rail 0 {supply}

* input edge through kit buffers
VIN in_src 0 PULSE(0 {supply} 0.5n 100p 100p 4n 8n)
XB1 in_mid in_src rail 0 sg13g2_buf_1
XB2 a0 in_mid rail 0 sg13g2_buf_2

* chain of inverters and NAND2s
XS1 a1 a0 rail 0 sg13g2_inv_1
XS2 a2 a1 rail rail 0 sg13g2_nand2_1
XS3 a3 a2 rail 0 sg13g2_inv_1
XS4 a4 a3 rail rail 0 sg13g2_nand2_1
XS5 a5 a4 rail 0 sg13g2_inv_1
XS6 a6 a5 rail rail 0 sg13g2_nand2_1
XS7 a7 a6 rail 0 sg13g2_inv_1
XS8 a8 a7 rail rail 0 sg13g2_nand2_1
XS9 a9 a8 rail 0 sg13g2_inv_1
XS10 a10 a9 rail rail 0 sg13g2_nand2_1
XS11 a11 a10 rail 0 sg13g2_inv_1
XS12 a12 a11 rail rail 0 sg13g2_nand2_1

* last stage load
XL1 load a12 rail 0 sg13g2_inv_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1

* Sweep temperature and supply
foreach celsius -20 85
  foreach volts 0.9 1.08
    alterparam supply=$volts
    reset
    * Set the temperature after the reset, because reset restores the deck's options.
    option temp=$celsius
    echo "gate_chain: running $celsius C at $volts V"
    tran 2p 9n
    let half = $volts / 2
    meas tran rise_delay trig v(a0) val=$&half rise=1 targ v(a12) val=$&half rise=1
    meas tran fall_delay trig v(a0) val=$&half fall=1 targ v(a12) val=$&half fall=1
    let mean_delay = (rise_delay + fall_delay) / 2
    set delay_{$celsius}_{$volts} = $&mean_delay
  end
end

* Print delays and ratios
let cold_low = $delay_-20_0.9
let cold_high = $delay_-20_1.08
let hot_low = $delay_85_0.9
let hot_high = $delay_85_1.08
let cold_delay_0v9_ns = cold_low * 1e9
let cold_delay_1v08_ns = cold_high * 1e9
let hot_delay_0v9_ns = hot_low * 1e9
let hot_delay_1v08_ns = hot_high * 1e9
let chain_ratio_cold = cold_low / cold_high
let chain_ratio_hot = hot_low / hot_high
echo "cold_delay_0v9_ns = $&cold_delay_0v9_ns"
echo "cold_delay_1v08_ns = $&cold_delay_1v08_ns"
echo "hot_delay_0v9_ns = $&hot_delay_0v9_ns"
echo "hot_delay_1v08_ns = $&hot_delay_1v08_ns"
echo "chain_ratio_cold = $&chain_ratio_cold"
echo "chain_ratio_hot = $&chain_ratio_hot"
.endc

.end
