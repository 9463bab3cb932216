Quolna real-number model
========================

quolna_model (model/quolna_model.sv) stands in for the whole LNA in chip-level simulation of the receive path. It runs the chip's own rtl/cal_sar.sv against a behavioural bias DAC, replica and comparator, so the calibration state (code, half, cal_done, range_end) follows the RTL cycle by cycle. The calibrated replica current then sets the current of each gain stage, and the stages' admittances at 60 GHz are chained with the three transformers into the S21 of the amplifier. The RF ports carry the amplitude and phase of a 60 GHz carrier as reals, so the mixer model that follows can take rf_out directly, and the noise figure comes out as a real in dB.

The model holds only equations. Its parameters come from block simulations of the extracted core, the bias DAC and the comparator at the corner, which benches/model.py runs and writes into a generated parameter file. The defaults in the module are the typ figures of that bench, rounded, so a chip bench that does not care about the corner can instantiate it as it is.

Operation
---------

After rst_n is released, cal_sar steps through the code from the MSB and the comparator tells it whether the replica carries less than iref. The comparator decides as cmp_clk rises (the falling edge of clk, where the StrongARM's clocked tail switches on) and holds dec until the next rise, so cal_sar samples a settled decision on the following rising edge of clk. With the default CYCLES_PER_BIT of 4, cal_done rises 30 clock cycles after reset release, and a 50 MHz clock gives 0.6 us. The RF outputs follow the code at every moment, so during the search they show the gain of the trial code, as the chip would.

rf_in_amp is the peak voltage that the source delivers into a matched 50 ohm load, so the available input power in dBm is 10 log10(rf_in_amp^2 / (2 x 50 ohm x 1 mW)). rf_out_amp is the peak voltage across the 50 ohm load. For example, -50 dBm at the input is an rf_in_amp of 1.0 mV, and with the typ parameters of the model bench (CI run on commit ad90221, S21 15.14 dB) the model answers with 5.71 mV at rf_out_amp and a phase shifted by the angle of S21. At -30 dBm the soft compression law already takes 0.2 dB off that.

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

Compression. Only the output stage compresses in the model. Its law is the Rapp form on the linear output amplitude x = abs(S21) rf_in_amp,

    rf_out_amp = x / (1 + (x / V_sat)^(2p))^(1/(2p))

with V_sat and p fitted to a transient of the output stage. The output falls 1 dB below x where (x / V_sat)^(2p) = 10^(p/10) - 1, and the input 1 dB point is found from a power sweep of the model.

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
OUTPUT_SATURATION,                        model_compress.sp: eleven transients of the output stage at 60 GHz
COMPRESSION_SMOOTHNESS                    from 1 to 190 mV, driven through its source impedance into T3 and 50 ohm
========================================  =========================================================================

REPLICA_EMITTERS, STAGE1_EMITTERS and STAGE2_EMITTERS (2, 4 and 2) are the emitter counts of lna_core. The model never takes the amplifier's S21 as a parameter. That figure comes only from the chain of the blocks.

Running it
----------

At one corner, as CI runs it::

    signoff sim signoff/quolna.toml model --corner slow_hot --samples 0 --out build/signoff/model_slow_hot

The bench prints s21_db, nf_db and ip1db_dbm of the model, transistor_s21_db and transistor_nf_db of the extracted amplifier, from the sp deck itself run inside the bench with the top level in place of its include, s21_error_db, both codes and a few parameters. It also writes model_points.csv (both S21 values and the model's compression curve) for the datasheet. Before printing, it checks that the model settled on the code that its own search of the bias fit predicts and that its S21 matches the same cascade done in Python within 0.01 dB.

``make model`` runs the bench at CORNER (typ by default) and at the six other corners, then scripts/model_records.py writes to build/model: the compression curve at CORNER in 0.1 dB steps from -50 to 0 dBm, and the calibration at every corner over bench references from 1.0 to 3.6 mA (code, range_end, replica error, S21 and NF).

To use the model in a chip bench, compile it with cal_sar and pass the corner's parameters as overrides::

    quolna_model #(
    `include "model_params.svh"
    ) lna (.clk(clk), .rst_n(rst_n), .iref(iref), .cal_start(1'b0), .override(1'b0),
           .override_code(5'b00000), .override_half(1'b0), ...);

    iverilog -g2012 -I build/signoff/model_typ/spec/model/typ model/quolna_model.sv rtl/cal_sar.sv chip_tb.sv

Limits
------

- The model holds 60 GHz only. It has no frequency response, so S11, K and the band edges stay with the sp bench.
- The stage admittances are interpolated between two currents about 17 % apart. At a code far from the settled one (a reference well off 2.0 mA, or during the search) the gain is extrapolated linearly and drifts from the transistors. At typ the model read 0.70 dB high at a 1.0 mA reference, 0.57 dB at 1.2 mA, 0.16 dB at 1.5 mA, 0.25 dB at 3.0 mA and 0.31 dB at 3.6 mA, against transistor runs at the same code (doc/design_review.rst, Review of the logic and the model).
- The mismatch of Q1 and Q2 against the replica is not in the model. The ratios are those of the nominal devices.
- Only the output stage compresses, and it does so without AM-to-PM conversion. A transient of the whole amplifier on transistors at typ, run in the review of the model (doc/design_review.rst), put the input 1 dB point near -20.3 dBm, about 0.45 dB below the model's -19.85 dBm. Stage 1 and the comparator's kickback are left out.
- The noise figure is for a 50 ohm source at 290 K. Flicker noise and the noise of the bias network at low frequency are left out.
- While code or half is unknown (no clock edge yet, or no reset) rf_out_amp is 0, so a chip bench sees a dead bias rather than the gain of code 0. Under reset the code is 0, and the model gives the gain of code 0, as the chip does.
- The bias is static. The DAC and replica settle at once, with no start-up or step response (startup and bias_step keep those on transistors).
- The replica is a straight line in the DAC current and the comparator has no offset and no noise. Where a DAC level lies within a fraction of a percent of the reference, the model and the transistors can settle one code apart, which moves S21 by about 0.1 dB (seen with the missing_emitter fault at typ, on a patched copy of commit efc090d).
