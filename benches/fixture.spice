* helquad testbench sources

* supply with package resistance
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.2

* reference current into iref
iiref vdd iref 50u
riref vdd iref 10meg

* tuning voltage through 1 kohm
vtune_source tune_pin 0 {tune}
rtune tune_pin vtune 1k

* trim word through 1 kohm, levels on the supply
vtrim3 trim3_pin 0 {bit3*vdd}
vtrim2 trim2_pin 0 {bit2*vdd}
vtrim1 trim1_pin 0 {bit1*vdd}
vtrim0 trim0_pin 0 {bit0*vdd}
rtrim3 trim3_pin trim3 1k
rtrim2 trim2_pin trim2 1k
rtrim1 trim1_pin trim1 1k
rtrim0 trim0_pin trim0 1k

.include benches/dut.spice
