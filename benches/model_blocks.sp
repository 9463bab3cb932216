Quolna model parameters, admittances at 60 GHz of the gain stages and the transformers

* Run by model.py, which includes the netlist above, places the blocks of the top level,
* writes the two codes in and includes the corner below.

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

* core with its emitter line, DAC and comparator
* The ports are zero-volt sources in place of the windings, so the bases stay on their
* cold ends and the collectors on vdda, and each port reads its own current.
@CORE@
vport1 b1 vb1 dc 0 ac 0
vport2 c1 vdda dc 0 ac 0
vport3 b2 vb2 dc 0 ac 0
vport4 c2 vdda dc 0 ac 0

* transformers with their trims, cold ends on ground
@INPUT_TRANSFORMER@
vport5 t1_in 0 dc 0 ac 0
vport6 t1_out 0 dc 0 ac 0
@INTERSTAGE@
vport7 t2_in 0 dc 0 ac 0
vport8 t2_out 0 dc 0 ac 0
@OUTPUT_TRANSFORMER@
vport9 t3_in 0 dc 0 ac 0
vport10 t3_out 0 dc 0 ac 0

.control
set num_threads=1
let vs = @vdda[dc]

* Each run drives one port with 1 V and reads the current into the block at every
* port, so a column of the admittance matrix.
foreach setting 0 1
  if $setting = 0
@CODES_LOW@
  else
@CODES_HIGH@
  end
  op
  echo "current $setting $&vdac#branch $&vhold#branch $&vport2#branch $&vport4#branch"
  foreach port 1 2 3 4
    alter vport$port acmag = 1
    ac lin 1 60e9 60e9
    let re1 = -real(vport1#branch)
    let im1 = -imag(vport1#branch)
    let re2 = -real(vport2#branch)
    let im2 = -imag(vport2#branch)
    let re3 = -real(vport3#branch)
    let im3 = -imag(vport3#branch)
    let re4 = -real(vport4#branch)
    let im4 = -imag(vport4#branch)
    echo "core $setting $port $&re1,$&im1 $&re2,$&im2 $&re3,$&im3 $&re4,$&im4"
    alter vport$port acmag = 0
  end
end

foreach port 5 6 7 8 9 10
  alter vport$port acmag = 1
  ac lin 1 60e9 60e9
  let re5 = -real(vport5#branch)
  let im5 = -imag(vport5#branch)
  let re6 = -real(vport6#branch)
  let im6 = -imag(vport6#branch)
  let re7 = -real(vport7#branch)
  let im7 = -imag(vport7#branch)
  let re8 = -real(vport8#branch)
  let im8 = -imag(vport8#branch)
  let re9 = -real(vport9#branch)
  let im9 = -imag(vport9#branch)
  let re10 = -real(vport10#branch)
  let im10 = -imag(vport10#branch)
  echo "transformer $port $&re5,$&im5 $&re6,$&im6 $&re7,$&im7 $&re8,$&im8 $&re9,$&im9 $&re10,$&im10"
  alter vport$port acmag = 0
end
.endc
.end
