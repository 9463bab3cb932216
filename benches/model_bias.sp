Quolna model parameters, bias DAC and replica operating points

* Run by model.py, which includes the netlist above, places the core, its line, the DAC
* and the comparator of the top level, and includes the corner below.
* Each winding is a DC short in this deck, so the bases sit on the cold ends and the
* collectors on vdda. The meters read the DAC output and the two collector currents.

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

vdac dac_out nb 0
@CORE@
vstage1 vdda c1 0
vstage2 vdda c2 0

* comparator idle on the replica, which is held at the decision voltage
vcmp cmp_clk 0 0
cdec dec 0 5f
vhold cs 0 {0.65*vdd}

.control
set num_threads=1
let vs = @vdda[dc]

* base alone, each bit alone, the half unit alone, every bit
op
echo "bias base $&vdac#branch $&vhold#branch $&vstage1#branch $&vstage2#branch"
foreach bit 4 3 2 1 0
  alter vc$bit dc = $&vs
  op
  echo "bias $bit $&vdac#branch $&vhold#branch $&vstage1#branch $&vstage2#branch"
  alter vc$bit dc = 0
end
alter vhalf dc = $&vs
op
echo "bias half $&vdac#branch $&vhold#branch $&vstage1#branch $&vstage2#branch"
alter vhalf dc = 0
foreach bit 4 3 2 1 0
  alter vc$bit dc = $&vs
end
op
echo "bias all $&vdac#branch $&vhold#branch $&vstage1#branch $&vstage2#branch"
.endc
.end
