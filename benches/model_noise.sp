Quolna model parameters, noise factor of each gain stage at 60 GHz at two codes

* Run by model.py, which includes the netlist above, places the core, its line, the DAC
* and the comparator, writes in the two codes and the source impedance that each stage
* sees at each, and includes the corner below.
* Each base is driven through a parallel R, L and C that give the source impedance at
* 60 GHz, and each collector works into vdda through a meter, whose current a noiseless
* transresistance reads out. A stage's noise factor does not depend on its load.

vdda vdda 0 {vdd}

vc4 c4_src 0 dc 0
vc3 c3_src 0 dc 0
vc2 c2_src 0 dc 0
vc1 c1_src 0 dc 0
vc0 c0_src 0 dc 0
vhalf half_src 0 dc 0
rc4 c4_src code4 100
rc3 c3_src code3 100
rc2 c2_src code2 100
rc1 c1_src code1 100
rc0 c0_src code0 100
rhalf half_src half 100
vcmp cmp_clk 0 0
cdec dec 0 5f
vhold cs 0 {0.65*vdd}
vdac dac_out nb 0

@CORE@

* sources, resistors at 290 K (ngspice adds tnom to the instance temperature in the noise)
vsource1 vb1 drive1 dc 0 ac 1
rsource1 drive1 b1 1k temp=-10.15
lsource1 drive1 b1 1n
csource1 drive1 b1 1f
vsource2 vb2 drive2 dc 0 ac 1
rsource2 drive2 b2 1k temp=-10.15
lsource2 drive2 b2 1n
csource2 drive2 b2 1f

vmeter1 vdda c1 0
vmeter2 vdda c2 0
hsense1 sense1 0 vmeter1 1
hsense2 sense2 0 vmeter2 1

.control
set num_threads=1
let vs = @vdda[dc]
let kboltz = 1.380649e-23

* Each stage's noise factor is its input noise against 4 k 290 Re(Zs). The source
* resistor's own share, with |Zs| and the gain, gives back its temperature as a check.
@SETTING_LOW@

@SETTING_HIGH@
.endc
.end
