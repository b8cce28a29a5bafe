Design review
=============

The first review of the plan found nine failing cases (DR-1 to DR-9) before any circuit was
drawn, and a second reading of the plan and the specification found four more. Each row gives
the case that failed, how much it mattered, what was changed, and the test or run in this
repository that covers it. The figures of those runs are in the README's table of results and
in doc/sweeps.md.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Adding phi times the decision gives -196 for +60 nA in phase, because an UP packet is
       what cancels a positive input current.
     - Blocks the count rows
     - The counter adds +phi for a DN packet and -phi for an UP packet.
     - Logic bench (+60 nA in phase reads +196, a 22 deg lead reads +72), ``conv_i`` at every
       corner.
   * - DR-2
     - A decision drove the next clock's packet but was weighted with its own clock's flip
       phase, and flips shared the decision edge. In quadrature the count was off by 2 to 6.
     - Blocks ``imag_count``
     - Comparator strobed on the rising edge; decision, packet, FLIP, window edges and the end
       of AZ all change on the falling edge. Each packet is weighted by its own flip phase.
     - Logic bench (40 and 60 nA in quadrature, sine shifted by -0.3, 0 and +0.3 clock, within
       2 counts), the planted logic fault, ``conv_q`` at every corner.
   * - DR-3
     - OVR after 24 equal decisions fired from 47 nA, inside the linear range.
     - Function
     - OVR after 112 equal decisions, documented as a gross-overrange flag.
     - Logic bench (47, 50 and 60 nA clear in both modes, 300 nA sets it), ``conv_i`` prints
       ``ovr``.
   * - DR-4
     - The swing budget left out the late step near the current peak, so the output reaches
       0.28 V at ff_hot, where the finite-gain error grows fast.
     - Margin
     - Half-clock latency; OTA gain of 80 dB from 0.3 to 1.4 V and 70 dB from 0.27 to 1.43 V.
     - ``ota_gain`` bench at every corner, ``conv_i`` prints ``out_min`` and ``out_max``.
   * - DR-5
     - At 60 nA over 64 periods every error is a gain error, and the allocations added up to
       1.5% of a 1% limit.
     - Blocks ``count_error``
     - Packet within 0.3% of IREF at every corner and range, finite gain 0.3%, injection 0.1%.
     - ``ref`` bench at every corner; the model bench's ``count_error_ratio`` at ss_cold, with
       the trim residual at its row's limit. The row is still missed, on the OTA's noise (R-6).
   * - DR-6
     - An excitation that starts with SYNC carries a reactive load's start transient into the
       first window (-12.9% on the series-parallel load).
     - Function on reactive loads
     - Two ways of use are documented; the ``conv_rc`` benches use a running excitation.
     - ``conv_rc_i`` and ``conv_rc_q`` at tt. The model's first-window error against the time
       constant (``model.sweep.first_window_error``) is in the datasheet.
   * - DR-7
     - RANGE went straight to the reference, so a change mid-window mixed units.
     - Function
     - RANGE is latched with MODE and NPER at the start of AZ.
     - Logic bench (RANGE toggled mid-window reads 34 or 130, never a mix), ``ref`` bench
       range settling.
   * - DR-8
     - The signal current returns through VCM's source impedance, which sits in series with
       the electrode.
     - Margin
     - VCM must come from 100 Ohm or less; benches feed it through 100 Ohm.
     - Every channel bench feeds VCM through 100 Ohm. ``conv_vcm1k`` (``make sweeps``) reads 196
       at 1 kOhm, as ``conv_i`` does at 100 Ohm.
   * - DR-9
     - The reactive-load bench ran two windows in one simulation and was the longest run.
     - CI time
     - ``conv_rc`` split into two benches of one window each.
     - The whole sign-off run in CI, with each bench's time recorded in doc/sweeps.md.

Second review
-------------

A second reading of the plan and the specification found four more cases. Each was run on
the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With IN on open switches in power-down, a reactive load rests at 0 V and is far from
       steady state when PD is released 14 clocks before phase 0 (about 12% low in the first
       window). The ``conv_rc`` benches hid it by setting the steady state with ``.ic``.
     - Function on reactive loads
     - IN is tied to VCM through a switch in power-down and reset, so the load stays at its
       operating point and the benches' ``.ic`` is the state the chip holds.
     - ``pd`` bench row ``pd_in_hold`` (IN within 0.5 mV of VCM with 60 nA flowing, every
       corner); ``conv_rc_i`` and ``conv_rc_q`` start in power-down with the excitation
       running.
   * - 2
     - The stored offset floats for 164 ms at 64 periods, and 12 fA on 2 pF moves it by 1 mV,
       which on 200 kOhm adds 6.4 counts. No bench looked at the drift.
     - Accuracy on long windows
     - The held node carries only a minimum-size switch whose nfet and pfet drain junctions
       are drawn to leak equally at 70 C; the drift is budgeted at 0.1 mV over 164 ms.
     - ``hold`` bench row ``hold_droop`` (every corner, at a 15 mV stored offset). The model's
       drift term waits for the model.
   * - 3
     - The plan left the idle period between windows open. Sending both sources to the dump
       node there lets the electrode current saturate the integrator, and a reactive load then
       starts every later window with a new transient.
     - Function on later windows
     - The loop keeps running through the idle period, packets uncounted, with FLIP following
       the selected phase, so SUM stays at VCM.
     - Logic bench (three windows in a row read the same); ``conv_rc_second``
       (``make sweeps``) reads 68 in both windows on the reactive load.
   * - 4
     - The model took only the nominal packet charge, so the average error of the UP and DN
       sources against IREF, a gain error, never reached the count-error row.
     - Blocks ``count_error``
     - The reference sources are sized for matching, and the 3-sigma error of the average
       packet from a mismatch run of the ``ref`` bench at ss_cold is to be fed to the model.
     - Not built yet: the model is pending.

Gain trim and the first circuit
-------------------------------

The plan was changed after the first circuit landed: a gain trim at test for the reference's
mismatch, IN tied to VCM in power-down, the loop kept running through the idle period, and the
drawn core. A review of the changed plan found five cases (DR-10 to DR-14). A review of the first
circuit found R-1 to R-5, and building the model and speeding up CI found R-6 to R-8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - At 0.2344 nA over 64 periods at ss_cold, with packets 1% high, the residue, the trim
       rounding and the budgeted offset drift add up to 2.14 counts against 2.
     - Blocks ``count_error`` at low currents
     - The floor is budgeted in counts: residue 1, rounding 0.5, drift 0.2 (0.03 mV over
       164 ms), the rest 0.3. Half a count may be taken from the integrator's sign at the
       window end.
     - ``hold`` row ``hold_droop`` at +-0.03 mV, every corner (extracted core). The model's
       sweep, every 1 pA from 0.1 to 3 nA with each term at both signs. The logic takes half a
       count from the decision after the window (logic bench cases ``residue_trim_*``).
   * - DR-11
     - A 2.0% untrimmed mismatch scaled by 1/T leaves 0.26% after trim at ff_hot, and the
       12.5 nA range, one unit, has 1.6 to 2 times the mismatch.
     - Blocks ``count_error`` margin
     - Reference units sized for about 1.5% untrimmed on the 50 nA range; residual rows on
       both ranges.
     - ``trim`` rows ``trim_residual`` and ``trim_residual_low_range``, 40 samples at ss_cold
       and ff_hot.
   * - DR-12
     - A transient per mismatch sample made the trim bench half of CI.
     - CI time
     - Two operating points per sample in one ngspice session; the switching error from a
       short nominal transient.
     - ``trim`` bench; each bench's time in doc/sweeps.md.
   * - DR-13
     - A 60 nA test input overloads the integrator and brings the finite-gain loss into the
       code, and the tester's own error was not budgeted.
     - Trim wrong by 0.2 to 0.4%
     - The code is found at 40 nA over 64 periods, TRIM = 0, 27 C and 1.8 V; 0.05% is
       budgeted for the tester.
     - ``trim`` bench, which adds the 0.05% at its adverse sign.
   * - DR-14
     - After an overrange on the 12.5 nA range the idle loop stays on 12.5 nA, overloads and
       disturbs a reactive load's 2 nF node before the next window.
     - Function after a range change
     - The idle loop follows the RANGE and MODE pins; the window uses the latched values.
     - Logic bench case ``dr14_range_after_overrange``: an overrange window on 12.5 nA, RANGE
       back to 50 nA in the idle period, and the next window reads 72 against 71.71.
   * - R-1
     - The OTA's two gain-boost amplifiers are feedback loops with no stability bench.
     - Stability
     - Each booster's output and its cascode gate are separate OTA ports, joined in the
       integrator; the nmos booster's output carries a MIM capacitor.
     - ``boost`` rows ``boost_n_phase_margin`` and ``boost_p_phase_margin``, every corner.
   * - R-2
     - The loop bench copied the integrator's switches and no longer matched them.
     - Stability figure wrong
     - The integrator has a bench-only port ``oa`` (the OTA output, joined to ``out`` in the
       top cell); the loop bench instantiates the integrator itself, opened there.
     - ``loop`` row ``loop_phase_margin``, every corner, on the extracted core.
   * - R-3
     - In power-down OUT sat at VSS with SUM at VCM, so Cf held 6.8 pC, which reached the
       electrode when AZ started: IN left VCM by -330 mV and the electrode carried 1.66 uA.
     - Function on reactive loads
     - OUT is tied to VCM with SUM, and the clock generator holds p0 and both AZ phases in
       power-down, so Cf and Cos wake up empty. The ties are released half a clock after PD,
       once the amplifier has started.
     - ``wake`` row ``wake_in_excursion``, every corner.
   * - R-4
     - SUM moves by Iref/Gm with every packet, which a capacitive electrode passes as charge.
     - Accuracy on capacitive loads
     - The step is measured; a capacitive electrode converts within 2 counts.
     - ``conv_i`` reports ``step_mv``; ``conv_c_i`` and ``conv_c_q`` rows ``cap_real_count``
       and ``cap_imag_count`` at tt.
   * - R-5
     - A stopped clock inside a window is not flagged.
     - Function
     - CLK must run whenever PD is low, a condition of use in the README.
     - None; no clock-loss detector is built.
   * - R-6
     - The OTA's input-referred noise at SUM is 1.0 uV/rtHz at 390.6 Hz, most of it flicker
       noise of the folding sinks. On 200 kOhm over 64 periods that is about 2.4 counts rms,
       over the 2-count floor of the count error. The plan had taken the noise to be well
       inside 2 counts.
     - Blocks ``count_error`` at low currents on a low-impedance electrode
     - The OTA is not changed (three attempts in doc/noise_attempts.md). The row is now judged
       at the specification's 12 mV across 12 mV / I (DR-15), where the noise is 0.02% of
       reading; the count noise on 200 kOhm is a reported row.
     - The model bench's ``count_error_ratio`` at ss_cold (0.80) and ``count_noise_200k``
       (2.35 counts rms), CI run of 8fd2bf8.
   * - R-7
     - The channel benches ran with ngspice's default gmin, whose 1 pS on the held node's
       junctions ramped the stored offset by 7.6 mV over 164 ms and read conv_i 0.4% high.
     - Transistor figures wrong
     - gmin is 1e-18 in every channel bench, as in the hold bench.
     - ``conv_i`` at tt reads 195 (196 before); the model agrees without a gmin term.
   * - R-8
     - The co-simulated logic makes ngspice cut trtol to 1 for the whole circuit, which made CI
       53 minutes.
     - CI time
     - The conversion include restores trtol 7 and uses KLU; the wake and power-down benches
       keep trtol 1.
     - doc/sweeps.md compares the conversions at both settings at tt, ss_cold and ff_hot.

The landed channel
------------------

A third review read the landed channel (netlists, benches, a conversion's waveforms and the
model) and found DR-15 to DR-19. A reading of the changed plan found DR-20 to DR-24, and
conversions of capacitive electrodes on the extracted core found DR-25 to DR-30. DR-23 and
DR-24 come with the drawn macro, and DR-25 to DR-30 with the input current buffer for capacitive
electrodes; they are listed here so that the table is whole.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - The count-error sweep made every current on 200 kOhm by scaling the excitation down to
       8 uV, where the OTA's 1 uV/rtHz at SUM is a third of the signal. The specification's
       excitation is 12 mV.
     - ``count_error`` judged on a source the channel never sees
     - Each current is 12 mV across 12 mV / I (200 kOhm to 300 MOhm), every other term at its
       adverse sign. The 200 kOhm sweep stays as a reported figure.
     - The model bench's ``count_error_ratio`` at ss_cold on the 12 mV sweep; the reported row
       ``count_noise_200k``; the count noise against the electrode's impedance in the
       datasheet.
   * - DR-16
     - COUNT = counter + e at TRIM = 0 never lands on the counter, so a resistor's imaginary
       count read -1, -1 and +1 at tt, ss_cold and ff_hot.
     - Margin of ``imag_count`` and ``count_error``; a bias on small counts
     - The residue extension measures the window's residue to a quarter count (a sixteenth
       with the last half packet) before publishing, and COUNT rounds to the nearest count.
     - Row ``resistor_imag_zero`` (``conv_q`` within +-0.5 at every corner); logic bench cases
       ``extension_residue_*``, ``resistor_imag_zero_*`` and ``range1_bias_*``; the model's
       ``count_error_ratio``.
   * - DR-17
     - The wake bench's operating point converged only through the transient fallback, so a
       node floated in power-down.
     - Function at wake
     - The floating node gets a defined level in power-down.
     - The ``wake`` bench at every corner without signoff's note.
   * - DR-18
     - The OTA's comment gave the 61 kOhm AZ switch as the reason for dumping the pair's
       current; the switch is 15 kOhm.
     - Wrong reason in the netlist
     - The comment is corrected and gives the dump's cost in noise and virtual ground.
     - cells/ota.spice, read.
   * - DR-19
     - IREF must flow in power-down, which the power-down figure does not show.
     - Power moved out of the macro
     - The datasheet's power table gives IREF's cost beside the macro's own figure.
     - doc/datasheet.md, Power.
   * - DR-20
     - In the extension the flip changes at every packet edge and mirrors OUT, so the plain
       steering rule pushes every extension packet away from VCM.
     - Would break ``imag_count`` and ``count_error``
     - Each extension packet is steered by its decision exclusive-or the flip change (dn =
       cmp) and weighted by its own flip phase; a quiet clock first.
     - Logic bench forced residues of +-0.1, +-0.6 and +-1.4 counts in both modes, each within
       1/8 count before rounding on the 50 nA range; ``conv_q`` at every corner.
   * - DR-21
     - A capacitive current peaks at the window's end; the half clock between the last flip
       edge and a strobe leaves I x T/2, and each flip's recovery on SUM drains part of the
       residue through the electrode.
     - Systematic error near full scale on capacitive loads
     - Full packets first, then 12.5 nA packets, sized for about 7 counts; the half clock and
       the flip recovery are carried in the model. A residue out of reach raises OVR.
     - The model's extension; the logic bench's ``extension_beyond_reach_*`` cases (OVR at +-8 counts).
   * - DR-22
     - CI took 207 CPU-minutes against 150.
     - CI over its time on a 2-core machine
     - The model-moving fault aims at ``count_error`` (one corner); the offset fault moves to
       the drawn core's nominal offset row; the offset bench's largest step is 250 ns.
     - .ci/run under /usr/bin/time on a clean clone; each bench's CPU in doc/sweeps.md.
   * - DR-23
     - An analog configuration of the macro with no row stops signoff, and a conversion on
       its flat extraction would swamp CI.
     - Blocks CI once the macro is added
     - The macro's row is the power-down current on its flat extraction with the logic in
       reset.
     - With the drawn macro.
   * - DR-24
     - The flow sizes the logic's die by utilisation and spreads its pins, so any logic change
       moves them (the extension took the die from 134.69 to 148.82 um square).
     - The macro's DRC and LVS break on a logic change
     - Fixed die and pin order for the flow.
     - With the drawn macro.
   * - DR-25 to DR-30
     - An electrode's capacitance on SUM: the loop's feedback factor falls and SUM no longer
       settles between packets and flips, so a pure 2.037 nF electrode read +9.9% in
       quadrature.
     - The ordinary skin electrode reads wrong
     - The mechanism in the model, then an input current buffer between IN and SUM,
       auto-zeroed in AZ.
     - The capacitive rows ``cap_2n_real``, ``cap_2n_imag``, ``cap_1n_real``, ``cap_1n_imag``
       and ``cap_ovr_low`` (model bench at tt, transistors); the buffer's rows; the comparison
       of remedies below.
   * - R-9
     - In power-down the bias cell opens its reference diode, and the benches' IBIAS source, an
       ideal 1 uA in parallel with 1 GOhm, then drives the pin to about 29 V (pd bench at
       ff_hot).
     - Bench realism; on the chip the source saturates at its own supply
     - Mended as DR-36 below.
     - ``pd`` (``ibias_pd_level``).

Capacitive electrodes and the input buffer
-------------------------------------------

A fourth review read the channel after the residue measurement and converted capacitive
electrodes on the extracted core (DR-31 to DR-36). A reading of the work order for the input
buffer found DR-37 to DR-41. R-10 and R-11 were found while the buffer was brought into the
channel.

Before the transistors, the remedies were compared in a behavioural loop of the integrator
(sweeps/remedies, its README gives the table): one period, 12 mV, steady excitation, tt block
figures, on pure 2.037 nF, 1 nF and 470 pF, 10 kOhm and 100 kOhm in series with 2.037 nF, and
200 kOhm, both modes. With the electrode on SUM the loop reads 12 and 210 on 2.037 nF with OVR
high (the transistors 16 and 220). 71 uS of Gm, ten times the Gm for 1 or 3 us after each flip
edge and at the end of AZ, a quiet clock before each flip, and parking the electrode on a tie
during AZ each leave 2 to 17 counts or OVR high on one of them. Even 250 uS everywhere, which the
offset-sampling loop's margin rules out, leaves OVR high on 2.037 nF. The input current buffer
(Zin of 100 Ohm + j 0.8 kOhm, 5 pF on SUM) reads within 2 counts with OVR low on every electrode
in both modes, worst +1.94 in quadrature on 10 kOhm + 2.037 nF, with or without 0.5 nA of DC.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - The model's flip kick drove the electrode through 1/Rs with no bound, so a few ohms in
       series read up to 200 counts off and put a NaN into OUT.
     - The model wrong on the electrode it exists for
     - The flip's excursion reaches the electrode through its whole impedance, and a capacitor
       takes no more than C times the excursion.
     - Model tests on 0, 1, 10, 100 Ohm and 1 kOhm in front of 2.037 nF and of 10 MOhm || 2 nF,
       each within 1 count of its neighbour, warnings as errors.
   * - DR-32
     - The extension's unresolved flag fired on in-range capacitive electrodes (2.037 nF set OVR
       in both modes).
     - A false overrange on the main use
     - The input buffer takes the capacitance off SUM, so the extension walks the residue down.
     - ``cap_ovr_low`` (four capacitive windows at tt, OVR low on each).
   * - DR-33
     - The model counted OVR's 112-decision run one clock apart from the logic.
     - Model against logic at the threshold
     - The model counts the run on the packet, seeded by the AZ decision, as the logic does.
     - Model tests on runs of 111 and 112 decisions at each end of the window.
   * - DR-34
     - The electrode's current keeps flowing through the 25 extension clocks, and a flip every
       clock cancels only its constant part.
     - Up to a third of a count at full scale
     - Sized in the model for both modes and every load phase (doc/sweeps.md).
     - Model figure in doc/sweeps.md.
   * - DR-35
     - The buffer's bias current noise enters SUM undivided, and the model's noise had no
       current term.
     - The count error at the bottom of the range
     - The buffer's bias gates are held on capacitors sampled in AZ and its sink is
       degenerated: 0.25 pA/rtHz at 390 Hz instead of 1.77. The model carries the buffer's
       current noise from its .noise.
     - ``inbuf_bias_noise``; ``count_error``; the count noise at 40 pA in the model bench.
   * - DR-36
     - In power-down the IBIAS pin rose to 29 V with the benches' source.
     - Bench realism; the pin's level undefined on silicon
     - An nfet sinks the pin's current to VSS in power-down: about 2.2 mV at every corner.
     - ``pd`` (``ibias_pd_level``, 0.2 V or less); ``wake`` reports the level at the first
       window.
   * - DR-37
     - In AZ the IN tie and the buffer's input sat in parallel, so the compensating source would
       sample the electrode's current as DC.
     - The sink stores the signal
     - An input switch parts the buffer from IN while bz is high, and IN is tied to VCM on its
       own side.
     - ``inbuf_out_dc_load`` (60 nA through AZ, tt, ss_cold, ff_hot).
   * - DR-38
     - The buffer's loop is loaded by a bare pin to 2.04 nF, and an amplifier-dominant loop
       needs about 4 uA of bias, whose noise breaks the count error.
     - Stability against the count error
     - A PI-compensated amplifier and 80 pF of gate capacitance at the buffer's input node, with
       about 200 nA of bias in the folded path.
     - ``inbuf_margin_pin``, ``inbuf_margin_47p``, ``inbuf_margin_2n`` at every corner.
   * - DR-39
     - IN and SUM both sit at VCM, and a folding mirror's ratio would multiply every count.
     - The gain budget
     - A folded regulated cascode with no ratio: the electrode's current leaves the output with
       a gain of 1 less the conductances at the fold.
     - ``inbuf_gain`` (within 0.05% at every corner).
   * - DR-40
     - The capacitive rows and the buffer add transients to a CI near its budget.
     - CI over its time
     - The buffer stays schematic, the capacitive rows run inside the model bench at tt, and
       CI's CPU is measured on a clean clone.
     - .ci/run under /usr/bin/time; the CPU figure in the README.
   * - DR-41
     - The compensating source holds its level on a capacitor with no hold row.
     - The count floor
     - A hold row over 164 ms for every held gate of the buffer together; the kT/C and the
       switch's charge are estimated beside the output DC row.
     - ``inbuf_hold`` (0.16 nA or less at every corner).
   * - R-10
     - At the first window after power-down IN sat 0.8 to 1 mV below VCM, which a 2.037 nF
       electrode turned into 2 counts and a 200 kOhm one into a DC that took OUT to 0.2 V. The
       buffer's compensation capacitor lags its amplifier through the 1.3 MOhm zero resistor by
       about 39 us, and the charging current was stored as offset.
     - Capacitive counts off by about 1 count, OUT near its swing limit
     - The zero resistor is shorted while ba is high; the buffer's offset bench now starts from
       power-down, as the logic wakes the channel.
     - ``inbuf_in_offset`` (40 samples, from power-down); ``cap_2n_real``; ``conv_i``
       out_min.
   * - R-11
     - With SUM driven by the buffer, nothing resistive damps the offset-sampling loop: 31 deg
       at ss_cold in the loop bench with SUM loaded by capacitance alone. A snubber kept on
       SUM in the window exchanged charge with it at every flip of the extension and raised OVR
       on a 2.037 nF electrode.
     - The locked loop margin, and the capacitive rows
     - A 100 kOhm and 10 pF snubber in the top cell, switched onto SUM during AZ only.
     - ``loop`` (the offset-sampling loop with the snubber and the buffer); ``cap_ovr_low``.
   * - R-12
     - The integrating loop had 59.8 deg at ss_cold with SUM loaded by the top cell.
     - Locked loop margin
     - A 0.5 pF MIM from SUM to VSS, and a sixth full extension packet.
     - ``loop`` and ``cap_ovr_low``
