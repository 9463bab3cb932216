Quolna real-number model
========================

quolna_model (model/quolna_model.sv) stands in for the whole LNA in chip-level simulation of the receive path. It runs the chip's own rtl/cal_sar.sv against a behavioural bias DAC, replica and comparator, so the calibration state (code, half, cal_done, range_end) follows the RTL cycle by cycle. The calibrated replica current then sets the current of each gain stage, and the stages' admittances at 60 GHz are chained with the three transformers into the S21 of the amplifier. Each stage compresses by a law of its own, fitted to a transient of that stage between its real source and load. The RF ports carry the amplitude and phase of a 60 GHz carrier as reals, so the mixer model that follows can take rf_out directly, and the noise figure comes out as a real in dB.

The model holds only equations. Its parameters come from block simulations of the extracted core, the bias DAC and the comparator at the corner, which benches/model.py runs and writes into a generated parameter file. The module's defaults are the parameters of that bench's typ run, which scripts/model_defaults.py writes into a generated section of model/quolna_model.sv, so a chip bench that does not care about the corner can instantiate it as it is. At typ the bench also runs the model with its defaults alone and holds their S21 to the transistors (our own row model_defaults, at most 0.5 dB), so defaults left behind by a change of the chain fail the sign-off.

Operation
---------

After rst_n is released, cal_sar steps through the code from the MSB and the comparator tells it whether the replica carries less than iref. The comparator decides as cmp_clk rises (the falling edge of clk, where the StrongARM's clocked tail switches on) and holds dec until the next rise, so cal_sar samples a settled decision on the following rising edge of clk. With the default CYCLES_PER_BIT of 4, cal_done rises 30 clock cycles after reset release, and a 50 MHz clock gives 0.6 us. The RF outputs follow the code at every moment, so during the search they show the gain of the trial code, as the chip would.

rf_in_amp is the peak voltage that the source delivers into a matched 50 ohm load, so the available input power in dBm is 10 log10(rf_in_amp^2 / (2 x 50 ohm x 1 mW)). rf_out_amp is the peak voltage across the 50 ohm load. For example, -50 dBm at the input is an rf_in_amp of 1.0 mV, and with the typ parameters of the model bench (``signoff sim signoff/quolna.toml model --corner typ``, S21 15.14 dB) the model answers with 5.71 mV at rf_out_amp and a phase shifted by the angle of S21. At -30 dBm the soft compression of the output stage already takes 0.19 dB off the gain.

Ports
-----

===================  ====  ===========  ==========================================================
port                 dir   type         meaning
===================  ====  ===========  ==========================================================
clk                  in    logic        calibration clock, 50 MHz in the chip
rst_n                in    logic        asynchronous reset, low active, synchronised in cal_sar
iref                 in    real         bench reference current (A), 2.0e-3 nominal
cal_start            in    logic        rising edge starts a calibration again, as on cal_sar
override             in    logic        high puts override_code and override_half on the DAC
override_code[4:0]   in    logic        forced code
override_half        in    logic        forced half unit
rf_in_amp            in    real         input amplitude at 60 GHz (V peak into 50 ohm)
rf_in_phase          in    real         input phase (degrees)
rf_out_amp           out   real         output amplitude at 60 GHz (V peak across 50 ohm)
rf_out_phase         out   real         output phase (degrees, -180 to 180)
nf_db                out   real         noise figure at 60 GHz (dB), 50 ohm source at 290 K
code[4:0]            out   logic        DAC code from cal_sar
half                 out   logic        half unit of the DAC, on for the last comparison and after
cal_done             out   logic        calibration finished
range_end            out   logic        the search ended at code 0 or 31 with the replica still on the wrong side
cal_code[4:0]        out   logic        readback of code
status[3:0]          out   logic        {override, busy, range_end, cal_done}
replica_current      out   real         replica collector current (A) at the present code
===================  ====  ===========  ==========================================================

Equations
---------

Bias. The DAC current is the always-on base plus the measured current of each bit that is set and of the half unit:

    I_dac = I_base + sum(code[k] I_bit[k]) + half I_half

The replica follows the DAC through the Qb to Qr mirror as a straight line, and each stage carries its own per-emitter current ratio to the replica:

    I_replica = a I_dac + b
    I_stage = ratio_stage x (emitters_stage / emitters_replica) x I_replica

The comparator sets dec = 1 when I_replica < iref.

Gain stages. Each stage's 2 by 2 admittance matrix at 60 GHz is known at two collector currents, a few codes apart around the calibrated code. The model interpolates every entry linearly in the stage current, which is linear in gm:

    Y(I) = Y_low + (I - I_low) / (I_high - I_low) x (Y_high - Y_low)

Cascade. Every block's admittance matrix is turned into a chain (ABCD) matrix, A = -y22/y21, B = -1/y21, C = -det(Y)/y21, D = -y11/y21, and the five are multiplied in signal order: input transformer, stage 1, interstage, stage 2, output transformer. With Z0 = 50 ohm,

    S21 = 2 / (A + B/Z0 + C Z0 + D)

For linear blocks this is exact, and it keeps the loading of each stage by its neighbours. Complex numbers are held as the bits of their real and imaginary parts in a 128-bit vector ($realtobits), because Icarus has no unpacked structs.

Noise. Each block is taken at the source impedance that the blocks ahead of it present to it from a 50 ohm source, Zout = (B + D Zs) / (A + C Zs), with its available gain Gav = Re(Zs) / (abs(A + C Zs)^2 Re(Zout)). A transformer at die temperature T has F = 1 + (T/290 K)(1/Gav - 1). Each stage's noise factor is measured at exactly that source impedance at both currents and interpolated like its admittances. Friis then gives

    F = F_in + (F_1 - 1)/G_in + (F_t2 - 1)/(G_in G_1) + (F_2 - 1)/(G_in G_1 G_t2) + (F_out - 1)/(G_in G_1 G_t2 G_2)

Compression. Both stages compress, each by the Rapp law on its own linear output amplitude,

    R(x, V_sat, p) = 1 / (1 + (x / V_sat)^(2p))^(1/(2p))

which is the output over the linear amplitude x. The law falls 1 dB where (x / V_sat)^(2p) = 10^(p/10) - 1. Stage 1's linear amplitude is its collector swing on c1, x1 = 2 rf_in_amp abs(V_c1 / E_s), with the source's open-circuit voltage E_s = 2 rf_in_amp behind 50 ohm. V_c1 / E_s comes from the chain of the input transformer and stage 1, loaded by the input impedance of the interstage, stage 2 and the output transformer into 50 ohm:

    Z_L = (A_b Z0 + B_b) / (C_b Z0 + D_b)
    V_c1 / E_s = Z_L / (A_f Z_L + B_f + Z0 (C_f Z_L + D_f))

where f is the front chain and b the back one. Stage 1's compression scales the drive of stage 2, so with x2 = abs(S21) rf_in_amp R(x1, V_sat1, p1),

    rf_out_amp = x2 R(x2, V_sat2, p2)

The input 1 dB point is found from a power sweep of the model against abs(S21), the small-signal gain. The lowest point of the sweep is not used as the reference, because a Rapp law with p below 1 already compresses by about 0.03 dB at -45 dBm.

Parameters
----------

benches/model.py writes model_params.svh in its run folder (build/signoff/RUN/spec/model/CORNER), one named override a line. All blocks are simulated on the netlist that signoff gives the bench (lna_core extracted, bias_dac and strongarm from their schematics), with the corner's models, supply and temperature, and with each instance placed exactly as spice/quolna.spice places it.

========================================  =========================================================================
parameter                                 block simulation
========================================  =========================================================================
DAC_BASE_CURRENT, DAC_BIT0..4_CURRENT,    model_bias.sp: operating points of DAC and core with no bit, each bit
DAC_HALF_CURRENT                          alone and the half unit alone, replica held at 0.65 vdda as in sp
REPLICA_SLOPE, REPLICA_OFFSET             model_bias.sp: least-squares line of the replica against the DAC
                                          current over those eight points
STAGE1_RATIO, STAGE2_RATIO                model_bias.sp: collector current per emitter against the replica's, at
                                          the code that the same search settles on, half unit on
STAGEn_CURRENT_LOW/HIGH,                  model_blocks.sp: the core with zero-volt port sources in place of the
STAGEn_LOW/HIGH_Yij_RE/IM                 windings, one AC run a port at 60 GHz, at two codes 5 apart around the
                                          settled code
INPUT_Yij, INTERSTAGE_Yij, OUTPUT_Yij     model_blocks.sp: each transformer with its trim, cold ends grounded, at
                                          the corner's temperature
STAGEn_NOISE_FACTOR_LOW/HIGH              model_noise.sp: .noise of each stage at 60 GHz, driven through a parallel
                                          R, L and C that give its source impedance, source at 290 K
TEMPERATURE                               the corner's temperature
STAGE1_SATURATION,                        model_compress.sp: ten transients of stage 1 at 60 GHz, from 2 to 620 mV
STAGE1_SMOOTHNESS                         open-circuit through T1 and 50 ohm, into a parallel R, L and C on c1 that
                                          give the input impedance of the rest of the chain
STAGE2_SATURATION,                        model_compress.sp: twelve transients of the output stage at 60 GHz
STAGE2_SMOOTHNESS                         from 1 to 230 mV, driven through its source impedance into T3 and 50 ohm
========================================  =========================================================================

Each compression law is held to the measured 1 dB point of its stage, interpolated in log amplitude between the two drives around it, and only the smoothness p is fitted to the rest of the points. A free fit of both parameters, with the sweep judged against its -45 dBm point, put the model's input 1 dB point 0.5 dB above the transistors at typ and 0.8 dB at fast_cold. Most of that came from the fit, which left the output stage's law 0.06 dB short of the measured compression at its 1 dB point, where the compression rises by only about 0.14 dB per dB of drive. The rest came from the reference point, which the law already compresses. The anchored law misses the other points by up to 0.2 dB (printed as stageN_fit_error_db), mostly at the heaviest drives.

Before it fits a law, the bench holds the small-signal gain of each transient deck to the same gain computed from the admittances (stage 1 from the source's open-circuit voltage to c1, stage 2 from its drive to rf_out) and fails beyond 0.2 dB, so a source or load element that is not what the chain sees cannot slip into the law.

REPLICA_EMITTERS, STAGE1_EMITTERS and STAGE2_EMITTERS (2, 3 and 2) are the emitter counts of lna_core, which benches/model.py passes like every other parameter. The model never takes the amplifier's S21 as a parameter. That figure comes only from the chain of the blocks.

Running it
----------

At one corner, as CI runs it::

    signoff sim signoff/quolna.toml model --corner slow_hot --samples 0 --out build/signoff/model_slow_hot

The bench prints s21_db, nf_db and ip1db_dbm of the model, transistor_s21_db and transistor_nf_db of the extracted amplifier, from the sp deck itself run inside the bench with the top level in place of its include, s21_error_db, both codes and a few parameters. It runs the compression testbench benches/compress.sp in the same way and prints its input 1 dB point as transistor_ip1db_dbm, and ip1db_error_db, the magnitude of the difference to the model's. It also prints stage1_ip1db_dbm and stage2_ip1db_dbm, the input 1 dB point that each stage's law would give with the other stage linear, and stage1_compression_db, the part of the 1 dB that stage 1 takes at the model's 1 dB point. At typ alone it also compiles the model with no override at all (MODEL_DEFAULTS in benches/model_tb.sv) and prints defaults_s21_db and defaults_error_db, its difference from transistor_s21_db. It writes model_points.csv (both S21 values and the model's compression curve) for the datasheet. Before printing, it checks that the model settled on the code that its own search of the bias fit predicts, that its S21 matches the same cascade done in Python within 0.01 dB and its input 1 dB point within 0.01 dB, that the compression testbench settled on the same code as sp, and that the testbench's small-signal gain lies within 0.2 dB of sp's S21.

At typ the bench took 106 s on one core with no mismatch samples (``signoff sim`` on commit cf01914).

``make model`` runs the bench at typ, writes the defaults from that run, runs typ again if the first run missed a row (as stale defaults do), and runs the six other corners. scripts/model_records.py then writes to build/model: the compression curve at CORNER in 0.1 dB steps from -50 to 0 dBm, and the calibration at every corner over bench references from 1.0 to 3.6 mA (code, range_end, replica error, S21 and NF).

To use the model in a chip bench at typ, compile it with cal_sar and instantiate it without overrides. At another corner, pass that corner's parameters as overrides::

    quolna_model #(
    `include "model_params.svh"
    ) lna (.clk(clk), .rst_n(rst_n), .iref(iref), .cal_start(1'b0), .override(1'b0),
           .override_code(5'b00000), .override_half(1'b0), ...);

    iverilog -g2012 -I build/signoff/model_typ/spec/model/typ model/quolna_model.sv rtl/cal_sar.sv chip_tb.sv

Compression on transistors
--------------------------

benches/compress.sp measures the input 1 dB point of the whole amplifier on transistors, with the extracted core, the schematic DAC and comparator, 50 ohm at both ports and the code found by the same search as sp. The tone comes from a bench source behind 50 ohm at rf_in, so T1 and the emitter line see the source that they see in use. It rises over 30 ps, to excite less ringing in the transformers, and each drive level is its own transient with a step of at most 0.2 ps. The fundamental at rf_out is taken by Fourier over six whole periods (100 ps) after ten periods of settling, with the mean removed first. The levels are -40 dBm for the small-signal gain and -26 to -10 dBm in 2 dB steps, and model_figures.amplifier_1db_point interpolates the crossing. A ``reset`` comes before each level, because a second transient from the same state fails in the HBT model. It drops every ``alter``, so the code lines are written in again each time.

Hand runs at typ checked the settings. A step of 0.1 ps raised the small-signal gain by 0.024 dB and left the compression at -20 dBm unchanged within 0.003 dB. Settling for 300 ps rather than 167 ps moved the gain by 0.007 dB. A 2.9 ns run at -20 dBm compressed 0.015 dB less than the 267 ps run, so the bias network hardly moves under drive within that time.

From ``signoff sim signoff/quolna.toml model --corner C --samples 0`` at each corner on commit 6161722 (model and transistor figures from the same run, and the same again at typ, fast_cold and fast_cold_wcs on commit ce3aa3e):

.. list-table::
   :header-rows: 1

   * - corner
     - S21, model (dB)
     - input 1 dB point, model (dBm)
     - input 1 dB point, transistors (dBm)
     - error (dB)
     - stage 1 alone (dBm)
     - stage 2 alone (dBm)
   * - typ
     - 15.14
     - -20.31
     - -20.36
     - 0.05
     - -3.8
     - -20.31
   * - slow_cold
     - 13.32
     - -19.73
     - -19.76
     - 0.03
     - -4.2
     - -19.72
   * - slow_hot
     - 10.75
     - -16.38
     - -16.45
     - 0.06
     - -3.4
     - -16.36
   * - fast_cold
     - 18.56
     - -23.11
     - -23.11
     - 0.00
     - -4.1
     - -23.11
   * - fast_hot_low
     - 15.79
     - -19.54
     - -19.54
     - 0.01
     - -5.2
     - -19.53
   * - fast_cold_wcs
     - 18.99
     - -23.14
     - -23.03
     - 0.11
     - -3.9
     - -23.14
   * - slow_cold_bcs
     - 12.88
     - -19.71
     - -19.79
     - 0.08
     - -4.3
     - -19.70

On the chain with the rf_in pad and the supply network (CI run on cb303a4) the 1 dB point is -17.41 dBm at typ and -19.68 dBm at fast_cold_wcs, the lowest, within 0.18 dB of the transistors at typ, fast_cold and fast_cold_wcs. The table above was not rerun on that chain.

The output stage compresses first at every corner. Stage 1 alone would reach 1 dB 12 to 19 dB higher, and at the amplifier's 1 dB point it takes between 0.0001 and 0.006 dB of the compression. The output stage compresses at about the same output power at every corner (its output 1 dB point on transistors lies between -7.9 and -4.8 dBm), so the input point follows the gain. The row ip1db_agreement holds the model within 1 dB of the transistors at typ, fast_cold and fast_cold_wcs, and the bench prints the same figure at the other corners.

Limits
------

- The model holds 60 GHz only. It has no frequency response, so S11, K and the band edges stay with the sp bench.
- The stage admittances are interpolated between two currents about 17 % apart. At a code far from the settled one (a reference well off 2.0 mA, or during the search) the gain is extrapolated linearly and drifts from the transistors. At typ the model read 0.70 dB high at a 1.0 mA reference, 0.57 dB at 1.2 mA, 0.16 dB at 1.5 mA, 0.25 dB at 3.0 mA and 0.31 dB at 3.6 mA, against transistor runs at the same code (doc/design_review.rst, Review of the logic and the model).
- The mismatch of Q1 and Q2 against the replica is not in the model. The ratios are those of the nominal devices.
- The stages compress without AM-to-PM conversion, and each law is a memoryless function of its own linear amplitude. Stage 2's input does not load stage 1 any differently under drive, and the bias network is taken as it stands at small signal.
- The noise figure is for a 50 ohm source at 290 K. Flicker noise and the noise of the bias network at low frequency are left out.
- While code or half is unknown (no clock edge yet, or no reset) rf_out_amp is 0, so a chip bench sees a dead bias rather than the gain of code 0. Under reset the code is 0, and the model gives the gain of code 0, as the chip does.
- The bias is static. The DAC and replica settle at once, with no start-up or step response (startup and bias_step keep those on transistors).
- The replica is a straight line in the DAC current and the comparator has no offset and no noise. Where a DAC level lies within a fraction of a percent of the reference, the model and the transistors can settle one code apart, which moves S21 by about 0.1 dB (seen with the missing_emitter fault at typ, on a patched copy of commit efc090d).
