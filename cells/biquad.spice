* biquad: the whole ip below the controller
* controls arrive on vddd levels; cmp leaves on vddd

.subckt biquad iin ilp ibp ihp ilp2 vref ibias rclk c0 c1 c2 c3 c4 c5 vcm_fast en smp
+ sa0 sa1 sa2 sa3 sa4 sb0 sb1 sb2 sb3 sb4 arm cclk cmp vdd vddd vss

xcore iin dump ilp ibp ihp ilp2 vg vcm ib1 ib2 ca cb hsmp hsa0 hsa1 hsa2 hsa3 hsa4 hsb0 hsb1 hsb2 hsb3 hsb4
+ run hen enb vdd vss filter_core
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
xlsa0 sa0 hsa0 hsa0b vddd vdd vss levelshift
xlsa1 sa1 hsa1 hsa1b vddd vdd vss levelshift
xlsa2 sa2 hsa2 hsa2b vddd vdd vss levelshift
xlsa3 sa3 hsa3 hsa3b vddd vdd vss levelshift
xlsa4 sa4 hsa4 hsa4b vddd vdd vss levelshift
xlsb0 sb0 hsb0 hsb0b vddd vdd vss levelshift
xlsb1 sb1 hsb1 hsb1b vddd vdd vss levelshift
xlsb2 sb2 hsb2 hsb2b vddd vdd vss levelshift
xlsb3 sb3 hsb3 hsb3b vddd vdd vss levelshift
xlsb4 sb4 hsb4 hsb4b vddd vdd vss levelshift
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
