# Quolna

Quolna is a 60 GHz low-noise amplifier hard macro for the receive path of a 60 GHz WPAN transceiver, on IHP SG13G2 with npn13G2 HBTs and sg13_lv MOS. It runs from 1.08 to 1.32 V over 0 to 85 C. Two common-emitter stages are coupled by stacked octagonal transformers. The input and output transformers are non-flipped (k 0.91) for a wideband match, and the interstage transformer is flipped (k 0.56). A 5-bit replica-biased current DAC sets the bias of both stages, and at start-up a successive-approximation loop (cal_sar, SystemVerilog) trims the DAC until the replica carries the bench reference current, so the gain holds over process and temperature.

```
                 vdda                        vdda
                  |                           |
 rf_in ---[T1 non-flipped]---+      +---[T2 flipped]---+      +---[T3 non-flipped]--- rf_out
                             |      |                  |      |
                        vb1 -+-(b) Q1 (c)         vb2 -+-(b) Q2 (c)
                                    |                         |
                                   vss                       vss

 vb1, vb2 <--- bias_mirror (Qb, isolation R, decaps, replica Qr) ---> cs ---+--- iref pin
                     ^ idac                                                 |
                 bias_dac <--- code[4:0], half --- cal_sar <--- dec --- strongarm <---+
                                                    |  cmp_clk ------> strongarm.clk
                                               clk, rst_n, cal_done
```

## Results at typical

Typical is tt, 1.20 V, 27 C. Every figure below is from the schematic (xschem netlists with estimated wire loads), because the core is not drawn yet. The figures are those of the CI run of `signoff run signoff/quolna.toml` on this tree. The per-corner figures are in doc/design_notes.rst. The noise figure misses its limit at slow_hot (7.26 dB against 7 dB), and that row, with every part not built yet, stands in signoff/pending.

| figure | value | specification | run |
|---|---|---|---|
| S21 at 60 GHz | 17.12 dB | at least 10 dB | sp |
| noise figure at 60 GHz | 5.44 dB | at most 7 dB | sp |
| largest S11, 57 to 64 GHz | -10.54 dB | at most -7 dB | sp |
| smallest Rollett K, 1 to 120 GHz | 1.74 | above 1 | sp |
| largest abs(delta), 1 to 120 GHz | 0.60 | below 1 | sp |
| gain of the whole circuit after calibration | 17.02 dB | at least 10 dB | calsim |
| cycles from reset release to cal_done | 27 | at most 40 | calsim |
| analog supply power after calibration | 13.06 mW | at most 22 mW | calsim |
| replica current error after calibration | 0.83% (1.32% worst of 20 samples at slow_cold) | at most 5% in 20 samples at slow_cold | calsim |
| reference start-up | 80 ns | at most 1000 ns | startup |
| overshoot on the MSB trial step | 1.02 % | at most 10% | bias_step |

## Ports

| port | direction | description |
|---|---|---|
| rf_in | input | 50 ohm, DC-grounded through the T1 primary |
| rf_out | output | 50 ohm, DC-grounded through the T3 secondary |
| vdda | supply | 1.08 to 1.32 V, gain stages, bias, comparator |
| vddd | supply | 1.08 to 1.32 V, calibration logic, equal to vdda |
| vss | ground | |
| iref | input | reference current, 2.0 mA nominal, sourced into the replica collector; at most 10 pF on the pin |
| clk | input | 50 MHz calibration clock |
| rst_n | input | active-low reset, released at least 1 us after vdda passes 90% |
| cal_done | output | high once the code is final |

## Set-up and use

Two commands do all the set-up and the main job:

    make typical    # netlists, RTL, then every bench at the typical corner
    make test       # the insertion-loss and cal_sar tests

Other targets are `make corners CORNER=slow_cold` (or `CORNER=slow` for both slow corners), `make mc SEEDS=20 CORNER=typ JOBS=3` (mismatch samples of calsim, at slow_cold when no CORNER is given) and `make calsim CORNER=typ`. The targets `layout`, `model`, `flow` and `datasheet` are not built yet and say so.

The project needs these tools on the machine: the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog's ivlng bridge, xschem, Icarus Verilog, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command. `signoff run signoff/quolna.toml` judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending it ends SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (gain_stage, bias_mirror, bias_dac, strongarm) and, in gen/, the scripts that type out the generated ones |
| spice/ | lna_core and quolna, the levels above the leaf cells, and the transformer models |
| rtl/ | cal_sar and its d_cosim wrapper |
| benches/ | ngspice testbenches sp, calsim, startup and bias_step, with bench-side includes in lib/ |
| python/ | the minimum insertion loss measurement |
| scripts/ | the transformer model fit, which writes spice/xfmr_*.spice |
| tests/ | pytest and Icarus tests, their inputs in cases/, planted faults in faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, transformer models |
