* biquad: the whole ip below the controller
* controls arrive on vddd levels; cmp leaves on vddd

.subckt biquad iin ilp ibp ihp ilp2 vref ibias rclk c0 c1 c2 c3 c4 c5 vcm_fast en smp
+ tap0 tap1 tap2 tap3 tap4 arm cclk cmp vdd vddd vss

xcore iin dump ilp ibp ihp ilp2 vg vcm ib1 ib2 ca cb hsmp htap0 htap1 htap2 htap3 htap4
+ run hen enb hvcmb vdd vss filter_core
xdac vref vcm hc0 hc1 hc2 hc3 hc4 hc5 hvcm vg vdd vss ib_dac dac
xbias ibias ib1 ib2 ib_dac ib_dump vdd vss bias
xcmp ca cb hcclk cmp vdd vddd vss comparator
xwin hclk harm run runb vdd vss runwin

* level shifters, one per control line
xlc0 c0 hc0 hc0b vddd vdd vss levelshift
xlc1 c1 hc1 hc1b vddd vdd vss levelshift
xlc2 c2 hc2 hc2b vddd vdd vss levelshift
xlc3 c3 hc3 hc3b vddd vdd vss levelshift
xlc4 c4 hc4 hc4b vddd vdd vss levelshift
xlc5 c5 hc5 hc5b vddd vdd vss levelshift
xlvcm vcm_fast hvcm hvcmb vddd vdd vss levelshift
xlen en hen enb vddd vdd vss levelshift
xlsmp smp hsmp hsmpb vddd vdd vss levelshift
xltap0 tap0 htap0 htap0b vddd vdd vss levelshift
xltap1 tap1 htap1 htap1b vddd vdd vss levelshift
xltap2 tap2 htap2 htap2b vddd vdd vss levelshift
xltap3 tap3 htap3 htap3b vddd vdd vss levelshift
xltap4 tap4 htap4 htap4b vddd vdd vss levelshift
xlarm arm harm harmb vddd vdd vss levelshift
xlcclk cclk hcclk hcclkb vddd vdd vss levelshift
xlrclk rclk hclk hclkb vddd vdd vss levelshift

* follower that takes the sensor current until done
xdump vref dump dump hen enb ib_dump vdd vss dump

* long nets
xwvcm vcm vss cparasitic c=100f
xwca ca vss cparasitic c=20f
xwcb cb vss cparasitic c=20f
xwdump dump vss cparasitic c=30f

.ends biquad
