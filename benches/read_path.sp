sinew-boost read-path bench: replica, delay line and one data column, calibrated and timed

.param code=0

* supplies
VVMAX vmax 0 {vdd}
VVA va 0 {va}
VBENCH vbench 0 {va}

* precharge off at 1 ns; RWL5 and RRWL rise together at 2 ns through equal kit drivers
VPRE_SRC pre_src 0 pwl(0 0 1n 0 1.1n {va})
VWL_SRC wl_src 0 pwl(0 0 2n 0 2.1n {va})
Xbuf_pre pre_n pre_src vbench 0 sg13g2_buf_4
Xbuf_rwl rwl5 wl_src vbench 0 sg13g2_buf_8
Xbuf_rrwl rrwl wl_src vbench 0 sg13g2_buf_8

* the code under trial, bit by bit
VCODE0_SRC code0_src 0 {va * (code - 2 * floor(code / 2))}
VCODE1_SRC code1_src 0 {va * (floor(code / 2) - 2 * floor(code / 4))}
VCODE2_SRC code2_src 0 {va * floor(code / 4)}
Xbuf_c0 code0 code0_src vbench 0 sg13g2_buf_1
Xbuf_c1 code1 code1_src vbench 0 sg13g2_buf_1
Xbuf_c2 code2 code2_src vbench 0 sg13g2_buf_1

* sense timing; SAE also clocks the data flop, which is earlier than SAE_D and so harder
Xdelay rrwl code0 code1 code2 sae va 0 delay_line
Xreplica rrwl pre_n sae rrbl rq va 0 replica_column
Xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 rwl5 0 0 0 0 0 0 0 0 0 0
+ pre_n sae 0 0 dout rbl wbl wblb va va 0 data_column
Xload dout_q dout vbench 0 sg13g2_buf_1
Cdout dout 0 5f

* the other columns on RWL5 and the stored data, then the RRWL wire across the data
* columns; the drawn blocks hold their own bitlines
.include $ROOT/benches/read_row5.inc
Crrwl rrwl 0 {c_rrwl}

* DOUT and RQ start at 0
.ic v(dout)=0 v(rq)=0

.control
set num_threads=1
let half = @vva[dc] / 2
set half = "$&half"
set first = -1
set kept = -1
set data_ok = 0

* step the code up until the replica passes, then time the kept code
foreach trial 0 1 2 3 4 5 6 7
  if $kept lt 0
    alterparam code = $trial
    reset
    tran 50p 8n
    meas tran t_sae when v(sae)=$half rise=1
    meas tran t_data when v(xcolumn.sense)=$half rise=1
    meas tran rq_end find v(rq) at=7.5n
    meas tran dout_end find v(dout) at=7.5n
    if $first ge 0
      set kept = $trial
      let margin = (t_sae - t_data) * 1e9
      set slack = "$&margin"
      let good = dout_end gt $half
      set data_ok = "$&good"
    end
    if ($first lt 0) & (rq_end gt $half)
      set first = $trial
    end
  end
end

echo "cal_first_pass = $first"
echo "cal_code = $kept"
* print no slack when no code was kept, so the slack rows fail
if $kept ge 0
  echo "read_slack_ns = $slack"
end
echo "data_read_ok = $data_ok"
.endc
.end
