runwin: run window against one clock period, and its edges at the switch gates

vsup vdd 0 {vdd}
vlogic vddd 0 {vddd}

* run clock and arm as the controller gives them, 2 ns edges through 1 kohm and a level shifter
* each: the run clock rises one period before arm, and falls half a period before arm falls
vclk clk_src 0 pwl(0 0 1000n 0 1002n {vddd} 1375n {vddd} 1377n 0)
rclk clk_src clk_lv 1k
xlsclk clk_lv clk_hv clk_hvb vddd vdd 0 levelshift

varm arm_src 0 pwl(0 0 1250n 0 1252n {vddd} 1500n {vddd} 1502n 0)
rarm arm_src arm_lv 1k
xlsarm arm_lv arm_hv arm_hvb vddd vdd 0 levelshift

xwin clk_hv arm_hv run runb vdd 0 runwin

* load: two 40 um switch gates and 50 fF of wire on each output
xg1 0 run 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xg2 0 run 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xwr run 0 cparasitic c=50f
xg3 0 runb 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xg4 0 runb 0 0 sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xwrb runb 0 cparasitic c=50f

.tran 10p 1600n

* window at half swing, and its error against 250 ns
.meas tran run_on when v(run)='vdd/2' rise=1 td=500n
.meas tran run_off when v(run)='vdd/2' fall=1 td=500n
.meas tran win_err_ns param='abs(run_off - run_on - 250n)*1e9'

* edges at the switch gates, 10 to 90 percent
.meas tran run_rise trig v(run) val='0.1*vdd' rise=1 td=500n targ v(run) val='0.9*vdd' rise=1
.meas tran run_fall trig v(run) val='0.9*vdd' fall=1 td=500n targ v(run) val='0.1*vdd' fall=1
.meas tran rise_ns param='run_rise*1e9'
.meas tran fall_ns param='run_fall*1e9'

* runb against run, and the shifted clock's own edge
.meas tran runb_skew trig v(run) val='vdd/2' rise=1 td=500n targ v(runb) val='vdd/2' fall=1 td=500n
.meas tran clk_rise trig v(clk_hv) val='0.1*vdd' rise=1 targ v(clk_hv) val='0.9*vdd' rise=1
.meas tran runb_skew_ns param='abs(runb_skew)*1e9'
.meas tran clk_rise_ns param='clk_rise*1e9'
.meas tran run_low max v(run) from=1450n to=1600n
.meas tran run_before max v(run) from=100n to=1000n
.end
