Comparator schematic
--------------------

xschem/strongarm.sch is now drawn as the circuit, with wires between the device pins: the reset devices at both ends of the top row, the cross-coupled latch with the input pair and tail below it, and the threshold divider (two kit rppd setting ref at 0.65 vdda, with its 1 pF MIM) on the right. A second row holds the two inverters on each side, the two NAND gates of the set-reset latch and the output driver, joined to the first row by net labels. The estimated wire loads stand in a row of their own. The reason for each size is written beside its device. The symbol is unchanged. xschem/gen/strongarm_cell.py, which typed out the old grid of labelled devices, no longer makes this file and is gone.

Nothing in the circuit moved. We netlisted the generated schematic (commit 4b70f74) and the drawn one with the Makefile's xschem command and compared the sorted device lines, which are equal, with the same instance names, connections and parameters. The MOS lines carry no junction areas before or after, because the kit's sg13_lv subcircuits compute them. The device records in the file are kept in the generated order, so the whole netlist file is byte for byte the old one. That order matters more than one would expect: a first drawing with the same devices in another order moved S21 at fast_hot_low from 15.8207 dB to 15.8206 dB and K from 2.35166 to 2.35168 (``signoff sim ... sp --corner fast_hot_low``, old and new netlist), through the solver's pivot order alone.

``signoff sim ... calsim --corner typ`` on the drawn schematic printed the figures of the CI run on 44a8991 to the last digit: code 14 with the half unit on, 30 cycles, 11.8747 mW, gain 15.0605 dB, iref 2.00062 mA, cal_error_pct 1.35329 and range_end 0. ``signoff sim ... sp`` at all seven corners printed every line of figures that the CI run's sp printed, and its 49 rows of values.csv are equal.

Datasheet
---------

``make datasheet`` writes doc/datasheet.rst and six plots (doc/datasheet_s21.png, _s11, _nf, _k, _calibration and _model) with scripts/datasheet.py. The layout picture is doc/lna_core.png from ``make picture``. The script reads the last sign-off runs, build/signoff/quolna and build/signoff/lna_core, and where either has no report.json the target first runs ``signoff run`` on that configuration. Note that ``signoff sim`` without ``--out`` also writes to build/signoff/quolna (``make typical`` does so) and leaves no report.json there, so the next ``make datasheet`` runs the whole sign-off again. Inside a run folder each bench run has its own folder, spec/BENCH/CORNER, or spec/BENCH/CORNER_sample_N for a mismatch sample, holding run.sp, run.log and cells.spice. The benches write their curves there too:

===========  ====================  ==================================================================
bench        file                  contents
===========  ====================  ==================================================================
sp           sp_curves.txt         S21 and S11 in dB and Rollett K, 1 to 120 GHz, from the first pass
sp           nf_curve.txt          NF at 50, 55, 60, 65 and 70 GHz from a second ``.noise``
calsim       cal_trace.txt         code, half, replica and reference current and cs, every 1 ns
model        model_points.csv      model and transistor S21 at 60 GHz, the model's Pout against Pin
===========  ====================  ==================================================================

The extra ``.noise`` over the band runs after the 60 GHz figure and leaves it alone. It adds about 0.2 s to a 2.9 s sp run (``ngspice -b run.sp`` at fast_hot_low, before and after). ngspice leaves the integrated-noise plot current after ``noise``, so the deck steps back one plot to reach the spectrum. calsim's decimated trace comes from ``interpolate`` onto a 1 ns grid in a new plot, and calsim now saves v(iref) for it. The replica current in that trace is the reference current less the meter's current and the 10 pF pin capacitor's C dv/dt. It is the replica's own current only where cs settles, because the core's own capacitance on cs is left out.

The script takes the limits and the about texts from signoff/quolna.toml and its included limits, the figures from spec/values.csv, each row's status from spec/table.md (matched by its about text) and the per-corner calibration figures from calsim's run.log. The source of each bench's netlists is read from the header lines of its cells.spice, because values.csv labels every quolna row "schematic" although the decks hold the extracted core. The run is named by its configuration, the commit and the date of its report.json. The script fails where the tracked inputs listed in report.json differ from the tree, so a datasheet never quotes a run of other sources. It also fails where a curve disagrees by more than 0.01 dB with the figure that its own run printed (S21 and NF at 60 GHz, the final code, the model's error), and on any missing or garbled file, with a one-line reason and exit code 1.

The model bench writes model_points.csv with the header ``curve,x,y``, the lines ``s21_db,model,VALUE`` and ``s21_db,transistors,VALUE``, and one ``compression,PIN_DBM,POUT_DBM`` line for each point of the curve. The datasheet's model section tabulates model_s21, model_agreement and the stretch row ip1db, compares model and transistor S21 corner by corner, and draws the compression curve at typ with the 1 dB point that the bench printed, which falls on the curve.

tests/test_datasheet.py covers the reading and reduction with the cases tests/cases/ds_*: known answers for values.csv, table.md, wrdata curves, printed figures, model points and cells.spice headers, the worst of a lower and an upper limit in both orders, mismatch samples kept apart from the corners, a run whose inputs differ from the tree, and a missing or garbled file of each kind, which must fail. Three tests run the whole script on a stand-in run written into a temporary folder: it must give the known min, typ and max of S21, and it must stop on a curve that disagrees with its run or on a missing model_points.csv.

``make datasheet`` runs in CI after the two sign-off runs, so a change that breaks it fails CI. The datasheet itself is written only in the CI clone and is not committed here.

Not run here: the whole ``signoff run`` of either configuration, so doc/datasheet.rst is not yet written from a real run. The script was run on a folder put together for development from ``signoff sim`` on this tree (sp and model at the seven corners, calsim at typ) and from the CI run of 44a8991 for the rest (values.csv rows, table.md, report.json, and the run logs of calsim at the other corners, startup, bias_step and dac_range). The model bench at the seven corners took 69 s on two cores.
