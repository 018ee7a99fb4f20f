* Delay line code sweep

* supplies
VVA va_rail 0 {va}
VBENCH bench_rail 0 {va}
* The delay line holds no Vmax device, so this source loads nothing.
VVMAX vmax_rail 0 {vdd}

* read wordline edge
VIN in_src 0 PULSE(0 {va} 1n 100p 100p 9.9n 20n)
XB1 in_mid in_src bench_rail 0 sg13g2_buf_1
XB2 in in_mid bench_rail 0 sg13g2_buf_4

* static code levels
VHI hi_src 0 {va}
VLO lo_src 0 0
XBHI hi hi_src bench_rail 0 sg13g2_buf_1
XBLO lo lo_src bench_rail 0 sg13g2_buf_1

* one line per code
XD0 in lo lo lo out0 va_rail 0 delay_line
XD1 in hi lo lo out1 va_rail 0 delay_line
XD2 in lo hi lo out2 va_rail 0 delay_line
XD3 in hi hi lo out3 va_rail 0 delay_line
XD4 in lo lo hi out4 va_rail 0 delay_line
XD5 in hi lo hi out5 va_rail 0 delay_line
XD6 in lo hi hi out6 va_rail 0 delay_line
XD7 in hi hi hi out7 va_rail 0 delay_line

* capture flop and control input
C0 out0 0 10f
C1 out1 0 10f
C2 out2 0 10f
C3 out3 0 10f
C4 out4 0 10f
C5 out5 0 10f
C6 out6 0 10f
C7 out7 0 10f

.tran 20p 21n
.save v(in) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)

* rising delay for each code
.meas tran t0 trig v(in) val='va/2' rise=1 targ v(out0) val='va/2' rise=1
.meas tran t1 trig v(in) val='va/2' rise=1 targ v(out1) val='va/2' rise=1
.meas tran t2 trig v(in) val='va/2' rise=1 targ v(out2) val='va/2' rise=1
.meas tran t3 trig v(in) val='va/2' rise=1 targ v(out3) val='va/2' rise=1
.meas tran t4 trig v(in) val='va/2' rise=1 targ v(out4) val='va/2' rise=1
.meas tran t5 trig v(in) val='va/2' rise=1 targ v(out5) val='va/2' rise=1
.meas tran t6 trig v(in) val='va/2' rise=1 targ v(out6) val='va/2' rise=1
.meas tran t7 trig v(in) val='va/2' rise=1 targ v(out7) val='va/2' rise=1

* falling delay for each code
.meas tran f0 trig v(in) val='va/2' fall=1 targ v(out0) val='va/2' fall=1
.meas tran f1 trig v(in) val='va/2' fall=1 targ v(out1) val='va/2' fall=1
.meas tran f2 trig v(in) val='va/2' fall=1 targ v(out2) val='va/2' fall=1
.meas tran f3 trig v(in) val='va/2' fall=1 targ v(out3) val='va/2' fall=1
.meas tran f4 trig v(in) val='va/2' fall=1 targ v(out4) val='va/2' fall=1
.meas tran f5 trig v(in) val='va/2' fall=1 targ v(out5) val='va/2' fall=1
.meas tran f6 trig v(in) val='va/2' fall=1 targ v(out6) val='va/2' fall=1
.meas tran f7 trig v(in) val='va/2' fall=1 targ v(out7) val='va/2' fall=1

* steps between neighbouring codes
.meas tran s1 param='t1-t0'
.meas tran s2 param='t2-t1'
.meas tran s3 param='t3-t2'
.meas tran s4 param='t4-t3'
.meas tran s5 param='t5-t4'
.meas tran s6 param='t6-t5'
.meas tran s7 param='t7-t6'

* figures in ns
.meas tran t0_ns param='t0*1e9'
.meas tran t7_ns param='t7*1e9'
.meas tran step_min_ns param='min(min(min(s1,s2),min(s3,s4)),min(min(s5,s6),s7))*1e9'
.meas tran step_max_ns param='max(max(max(s1,s2),max(s3,s4)),max(max(s5,s6),s7))*1e9'
.meas tran sae_fall_ns param='max(max(max(f0,f1),max(f2,f3)),max(max(f4,f5),max(f6,f7)))*1e9'

.control
set num_threads=1
.endc

.end
