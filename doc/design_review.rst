Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported ten faults (R1 to R10). A second reading of the
plan against the specification added three cases (C1 to C3). A review of the first circuit's
netlists, operating points, waveforms and mismatch runs added nine more (D1 to D9), and a
reading of the layout and model plans added five (W1 to W5). A review of the drawn core and the
model added six (E1 to E6), and a review of the self-calibration plan seven (G1, F1 to F6). The
tables keep each case, what we changed, and the test or run that covers it. Figures of R1 to D9
are from the schematic, from the run of ``signoff run signoff/talc.toml`` on 2026-12-23 unless a
bench or record is named; those of W1 to W5, E1 to E6, G1 and F1 to F6 are from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Best-code gain follows Cd·Rf, a MIM times poly product, so the chain spreads about 10 dB
       over the corners.
     - high
     - FTRIM switches Cd, the gate node and the output node of both stages in proportion, so
       f0 goes as 1/C. The chain is centred near 23.1 dB and spreads 21.2 to 24.9 dB over the
       five corners, well inside the 6 dB that would call for the PTAT fallback.
     - ``gain`` and ``linearity`` at five corners
   * - R2
     - The stage-1 gate is not a virtual ground, so full scale overdrives the weak-inversion pair.
     - high
     - Gate-side MIM on each stage (Cd/(Cd + Cg) near 0.27 in stage 1, 0.05 in stage 2). At
       +200 fF the readout bench prints 29.4 mV (stage 1) and 30.6 mV (stage 2) at tt, above the
       25 mV line, which we traded for noise. Linearity is 0.71 to 1.33 % over the corners.
     - ``readout.gate1_mv``, ``readout.gate2_mv``; ``linearity`` at five corners
   * - R3
     - Centring the sense-to-output ratio is blind to the sense node's source impedance.
     - high
     - The tune bench picks the code, f0 and Q from the carrier-to-AOUT response through the
       sensor model; the gain row stays the sense-to-output ratio at that f0.
     - ``tune`` bench; ``test_search_uses_the_carrier_response_not_the_sense_ratio``
   * - R4
     - Q at code 4 drifts out of range and code 7 oscillates at ss_cold.
     - high
     - The cross-coupled current is mirrored from IREF like the inverters, reaches the gates
       through a 0.107 divider, and stays small against gf·(Cd + Cg + Co); a 25 fF MIM Cf adds
       margin. Loaded Q is 3.03 to 3.30, and the ring-down ratio at QTRIM 7 is at most 0.009.
     - ``q_loaded`` and ``no_oscillation`` (FTRIM 0 and 15, +200 fF) at five corners
   * - R5
     - Two starving sources do not fit under 1.62 V at ss_cold.
     - high
     - NMOS-side starving only, with wide inverter devices (pfet 180/0.5, nfet_01v8_lvt 180/2 in
       stage 1). Every row runs at ss_cold, and the crossing run adds ss at −40 °C with low
       passives and ff at 105 °C at 1.62 V.
     - every row at ss_cold; ``startup`` at ss_cold (96.5 us); ``make crossings``
       (``runs/crossings.txt``)
   * - R6
     - Noise budget cannot be met as split; ss_hot exceeds 60 nV/√Hz.
     - high
     - Both stages run at 1.5 times the first current (73.4 µW in all), stage 1's Cd share is
       raised to 0.27, and its Q sources and cross-coupled bias resistors are quietened. Noise is
       44.1 nV/√Hz at tt and 53.0 at ss_hot, after D6.
     - ``noise`` at tt and ss_hot
   * - R7
     - The PMOS half of the triode resistor cannot reach triode.
     - medium
     - VCP sits at VSS and the nfet_01v8_lvt carries gf. The first servo settled with only 0.08
       to 0.15 V of overdrive, not the 0.39 V the plan expected. At that level a triode device with
       a fixed gate is far from linear, so each feedback resistor is split into segments whose
       gates follow the channel and the body effect (see ``doc/failures.rst``). Since D5 the
       feedback devices sit in isolated p-wells and are twice as long, with about 0.15 V of
       overdrive at tt and 0.10 V at ss_cold in the core. Linearity at ss_cold is 0.90 %.
     - ``servo.vcn_v`` (1.49 V at tt) and ``servo.overdrive_v`` (0.203 V at tt); ``linearity`` at ss_cold
   * - R8
     - The demodulator's transmission gates switch off on the positive peaks at ss_cold.
     - medium
     - The stage-2 outputs are AC-coupled through 4 pF and re-biased to 0.4 V through 4 MΩ.
     - ``function`` at ss_cold (510 mV); ``demod`` bench (gain ratio 0.949 at a 0.55 V input
       common mode at ss_cold)
   * - R9
     - Each stage's input is a lossy load at 500 kHz that stage 1's Q and the model must include.
     - medium
     - Every tune and readout run simulates the whole circuit, so stage 1's Q is set with stage 2
       and the demodulator attached. The model loads stage 1 with stage 2's input admittance and
       stage 2 with the demodulator's, both at 500 kHz.
     - ``q_loaded``; ``model_gain`` at five corners (+0.10 to +0.13 dB)
   * - R10
     - A 4-bit binary trim cannot give 2.0x with steps of 6 % or less.
     - medium
     - Trim of all frequency-setting capacitance, range 2.0x; the peak is interpolated.
       The best-code error is −1.93 to +1.32 %, with ss_hot on code 3 and ff_cold on code 14 (see D2).
     - ``f0_error`` at five corners; ``test_peak_between_coarse_grid_points``
   * - C1
     - The cross-coupled gates see the full output swing, and their exponential gn grows with
       level, so Q and gain grow with ΔC.
     - high
     - The gates are driven through a 0.107 MIM divider and biased from a common-mode tap of the
       outputs (a bias resistor to the opposite output passed signal beside the divider and led
       the drive by 30°). At +200 fF the divider holds each gate near 19 mV, and linearity is met
       at every corner.
     - ``cross_swing`` (``readout.cross1_mv``, at most 50 mV differential; 34.6 to 40.1 mV);
       ``linearity``
   * - C2
     - ``model_gain`` has no lower limit, so a model that reads low passes.
     - medium
     - ``gain_error_db`` is model gain less transistor gain, and the locked row holds it to −1 to
       +1 dB.
     - ``model_gain`` at five corners
   * - C3
     - The start-up row compares the circuit with its own final state, so a stuck bias passes.
     - high
     - The startup bench compares the state at 300 µs after a ramp from zero with the operating
       point the other benches start from, and prints the servo's reference drop. Two rows of the
       project hold them.
     - ``startup_state`` (at most 0.36 mV off) and ``startup_live`` (reference drop at least
       50.2 mV) at five corners

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - D1
     - At ff_hot the Q code does nothing above code 4 (Q 3.02 at QTRIM 4, 2.94 at QTRIM 7),
       because the minimum-length QTRIM pull-ups leak into the 4 MΩ gate bias.
     - high
     - Pull-ups at l = 0.5. Q at QTRIM 7 over Q at QTRIM 4 is 1.20 (ff_hot) to 1.28.
     - ``q_code`` (``tune.q_code_ratio`` at least 1.15) at five corners; ``tune.q_code7``
   * - D2
     - The trim runs out under mismatch at ss_hot (six of ten samples on code 0, one at
       −4.15 %), and the spread follows VCN.
     - high
     - The trim steps by at most 6.86 % (range 1.96 to 1.98), and the five corners sit between
       codes 2.9 (ss_hot) and 13.9 (ff_cold) before rounding. The arithmetic: at code 0 the
       corners span 944/599 = 1.58 times, and a 7 % step gives 1 + 15 × 0.07 = 2.05 over the
       whole code range, so 1.58 fits in about 10.9 codes. We put the 2.9 codes of spare room
       toward code 0, where the layout's capacitance will move every corner. The servo's
       mismatch sensitivity fell with the doubled overdrive, larger current sources and a larger
       amplifier (see D5): at a fixed code the f0 spread of ten samples fell from 4.4 to 2.6 %
       at tt and from 3.4 to 2.0 % at ss_hot.
     - ``f0_mismatch`` (ten samples at tt and ss_hot, −2.8 to +2.2 %); ``make mismatch`` adds
       ff_cold (codes 12 to 15, −1.4 to +1.2 %)
   * - D3
     - CMRR at ss_cold: the stage-1 tail sits at 64 mV, in triode, and the worst of 20 samples
       gives 31.2 dB.
     - medium (stretch)
     - Not reached. Doubling both input devices gives the tail 104 mV and 35.9 dB, but costs
       Q (2.31 at ss_hot), the Q code's ratio (1.10) and noise (63.7 nV/√Hz at ss_hot). Three
       attempts are in ``doc/failures.rst``. The row is met at tt (35.8 dB) and listed as
       unmet at ss_cold (31.8 dB).
     - ``cmrr`` (20 samples at tt); ``make mismatch`` at ss_cold; ``signoff/pending``
   * - D4
     - Offset at ss_cold, 3σ of 5.05 mV, and the offset deck ran at FTRIM 7, not at the
       corner's best code.
     - medium (stretch)
     - The offset and CMRR benches now search each sample's best code. The offset at ss_cold
       is 5.07 mV (3σ of 20 samples) and follows from D3: at the slow corners the baseline MIM is
       11.5 % above the sensor's rest value, and the common-mode residue reaches the output
       through the mismatch. Met at tt (0.99 mV).
     - ``offset`` (20 samples at tt); ``make mismatch`` at ss_cold; ``signoff/pending``
   * - D5
     - The servo at ff_hot: VCN 85 mV under VDD, loop gain 7.8 dB, replica drop 5.6 % above the
       reference; the servo bench loaded talc_bias with stand-in devices.
     - high
     - The feedback devices and the replica sit in isolated p-wells on the common mode, which
       removes about 0.17 V of body effect, so VCN keeps 159 mV (ss_hot) to 440 mV of
       headroom with twice the overdrive. The amplifier has larger inputs, long loads and a
       25 % skew. The servo bench now loads the whole circuit and prints
       ``replica_error_pct``: −1.2 to +0.9 % over the corners, and +3.3 % at the ff 105 °C
       1.62 V crossing, which stands in ``signoff/pending``. The replica and the core segments
       agree within 0.2 % at tt.
     - ``replica_error`` (at most ±2 %) and ``servo_phase_margin`` at five corners;
       ``make crossings``
   * - D6
     - Noise has 4 % of margin at ss_hot (57.7 nV/√Hz), with stage 2 at 28 % of the noise power
       because its Cd share is 0.05.
     - medium (target)
     - Stage 2's Cd share is 0.075 and a 0.4 pF Cf holds its gain, gate swing and phase. Noise is
       53.0 nV/√Hz at ss_hot and 44.1 at tt, with power at 73.4 µW including the reference.
     - ``noise`` at tt and ss_hot; ``power`` at tt
   * - D7
     - ``make readout`` and ``make check`` fail where the system Python refuses pip installs.
     - medium
     - Every Python step, the command benches and post scripts included, runs from a virtual
       environment under ``build/``, and ``.ci/run`` installs Python's venv where it is missing.
     - ``make readout`` and ``.ci/run`` with ``PATH=/usr/local/bin:/usr/bin:/bin`` and an empty
       HOME
   * - D8
     - ``power_uw`` counted VDD only, and the power deck ran at FTRIM 7.
     - low
     - The figure adds the supply that feeds IREF (1.8 µW), and the deck runs at the typical
       corner's best code, 8: 73.4 µW.
     - ``power`` at tt (``power.vdd_uw``, ``power.iref_uw``)
   * - D9
     - Comments and README disagreed with the circuit: the cross-coupled divider, the Q source
       currents, the inverter pfet's inversion level, the feedback overdrive, and the effect of
       QTRIM on f0.
     - low
     - Each corrected from the operating point at tt: divider 0.107 (0.096 with the pair's gate
       capacitance), Q sources 0.59 and 0.79 µA, pfet at gm/Id 17 (moderate inversion),
       overdrive about 0.15 V at tt and 0.10 V at ss_cold. The README's pin table says that a
       Q step lowers f0 by 1 to 1.5 %, so FTRIM is searched again after QTRIM changes.
     - reading of the cells and README against ``tune`` and the operating point
   * - W1
     - Circuit faults stop being caught once the core is drawn, because the rows simulate the
       netlist extracted from the unchanged layout.
     - high
     - ``layout/talc_core.tcl`` takes every size from the cells' netlists, and the planted
       ``swapped_bootstrap`` fault has ``build = "make layout"``, so the core is redrawn from the
       patched netlists.
     - the faults check of ``signoff/talc.toml`` (linearity row)
   * - W2
     - Probes below the core's own nets break on the flat extracted core.
     - high
     - The read-out bench takes its gate probes through ``bench.core_net``, which gives the flat
       name (``xtalc.xcore.xs1_g1p``) when the netlist holds no ``rmc_stage1`` and the
       hierarchical one otherwise.
     - ``readout`` at five corners (``cross1_mv``, ``gate1_mv``, ``gate2_mv``); unit tests of
       ``core_net`` on both kinds of netlist and a missing one
   * - W3
     - The model's block values cannot come from device names on the extracted core.
     - high
     - The model bench takes its values from AC measurements at the flat core's named nets: a
       port matrix at 500 kHz, each port held or driven through 1 F (``doc/model.rst``).
     - ``model_gain`` at five corners; unit tests that read a known lumped stage back from its
       port matrix
   * - W4
     - The pending row of ``model_gain`` would outlive the model.
     - medium
     - ``talc:spec:model_gain``, ``model`` and ``fault_circuit_model`` are gone from
       ``signoff/pending``.
     - ``signoff run`` fails on a pending row under which nothing fails
   * - W5
     - A core-alone row cannot use ideal bias.
     - medium
     - ``signoff/core.toml`` lists only talc_core, and its ``core`` bench includes the schematics
       of talc_bias and talc_demod itself.
     - ``core_gain`` at tt, ss_hot and ff_cold: 22.7, 20.8 and 24.7 dB


Review of the drawn core and the model
--------------------------------------

Read on the extracted core: the read-out at tt from −40 to 105 °C at a fixed code and at each
temperature's best code, and the model at every code over the corners and temperatures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - E1
     - A code set once drifts off over temperature and nothing on chip trims it again: at tt the
       best code moves from 9 (−40 °C) to 5 (105 °C), and code 7 reads a span of 284 mV at
       105 °C against 430 mV at that temperature's best code.
     - high
     - A self-calibration mode: ``talc_cal`` and the logic ``rtl/talc_calctl.sv`` scan the 16
       codes with a test capacitor and load the code of the largest demodulated output.
     - ``calibrate`` at five corners: codes 7, 5, 3, 13 and 9 at tt, ss_cold, ss_hot, ff_cold and
       ff_hot, each the tune bench's best-f0 code there. ``make calibration``
       (``runs/calibration.txt``) at tt from −40 to 105 °C: codes 8, 8, 6 and 5 at −40, −15, 75
       and 105 °C, with spans of 546, 521, 441 and 424 mV against 482, 499, 392 and 281 mV at
       code 7.
   * - E2
     - The read-out is not at its most sensitive code: at the best-f0 code the stage-2 output
       lags the carrier by 22 to 38° at the demodulator, and the code of largest demodulated
       output is one lower in 6 of 11 corners and temperatures.
     - medium
     - The calibration maximises the demodulated output itself, read in phase with the carrier
       by the read-out's own demodulator.
     - ``cal_gain_ratio`` at five corners, the calibrated code's sensitivity over the best of
       the 16 from one AC sweep: 0.935 to 0.995, below 0.95 at ss_cold and ss_hot, where the
       sweep and a read-out transient rank the two best codes differently (``doc/failures.rst``,
       ``signoff/pending``); ``cal_readout_ratio``, the same ratio from a read-out transient
   * - E3
     - The demodulator's noise estimate holds its switches in one state and counts the re-bias
       resistors' noise near DC, which the switches move to the carrier.
     - medium
     - The tune bench takes each device's share of the held ``.noise`` run where the switches put
       it. Sources behind the switches (filter resistors, switch channels) are read at the
       outputs at 1 kHz. Sources ahead of them (coupling and re-bias network, and the amplifier
       above the carrier) are read at the switch inputs at n·500 kHz ± 1 kHz for odd n up to 15,
       each sideband weighted by (2/(nπ))². The corrected estimate is 24.1 nV/√Hz at tt and 35.1
       at ss_hot, against 45.6 and 66.3 held, 98 % of it from the filter resistors. No circuit
       change was needed.
     - ``demod_noise`` (``tune.demod_noise_ratio`` ≤ 1 at tt and ss_hot: 0.57 and 0.65); unit
       tests of the weighting on white and single-harmonic sources
   * - E4
     - The core's halves are not mirror images in extraction: couplings differ by up to 15 %
       between P and N sides, and the offset at tt rose from 0.99 to 3.15 mV (3σ) when the core
       was drawn.
     - medium
     - Not done: the tracks and trunks are not yet placed symmetrically about the centre line.
       The offset row (3.53 mV at tt in the present draw, limit 5 mV) still holds.
     - ``offset`` at tt; the P against N capacitance comparison is not built (listed in
       ``signoff/pending``)
   * - E5
     - The core is twice its area budget (0.53 against 0.25 mm²), about half of it empty.
     - medium
     - A target, not a gate, for the next drawing of the core; not done.
     - none
   * - E6
     - The bars of the landed work could not run in a checkout without ``build/``.
     - low
     - Fixed in the bars.
     - the bars themselves

Review of the self-calibration plan
-----------------------------------

Worked by hand through the plan's self-calibration section, and one case (G1) on the model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - G1
     - A phase-insensitive amplitude picks the wrong code: at tt codes 7 and 8 differ by 0.4 % in
       amplitude while code 8 gives 22 % less demodulated output.
     - high
     - The search maximises the demodulated output with the demodulator clocked by CAR, and the
       calibration is judged on sensitivity.
     - ``cal_gain_ratio`` and ``cal_readout_ratio`` at five corners (see E2)
   * - F1
     - A test side chosen from a reading at an untrimmed code can cancel the sensor: at ss_hot
       with code 7 a sensor at +130 fF reads about −16 mV.
     - high
     - Every code is scanned with the test on SNSP, then on SNSN, each read in the test's own
       direction (OUTP − OUTN, then OUTN − OUTP), and the best over both passes is kept.
     - ``calibrate`` at ΔC = −200 fF at five corners in CI, which needs the SNSN pass
       and takes it at every corner; the ``calctl`` testbench's tables at −200, −100, 0 and +200 fF at five
       corners, and the planted ``side_read_snsp`` fault, which it catches. ``make calibration``
       at −100 fF takes the SNSN pass and the best-f0 code at all five corners.
   * - F2
     - The demodulator's ripple, sampled at a fixed carrier phase, moves with the code: 0.79 %
       at 1 MHz, so neighbouring codes can differ by 0.9 % from ripple alone.
     - high
     - The comparison reads the output through a second pole (4.5 MΩ, 0.5 pF) that averages
       over several carrier periods; the ripple at the comparator is under 0.2 % of the output.
       The hold and latch are offset-cancelled.
     - ``cal_gain_ratio``; ``cal_decisions`` (8 comparisons at ±1.5 mV and ±10 % on a 1 MHz
       ripple, at five corners); the ``calctl`` tables carry a ripple and an offset term
   * - F3
     - Sensor and test together overdrive the chain when the test capacitor is 130 to 150 fF.
     - medium
     - The test MIMs are 100 fF, so sensor and test make at most 300 fF.
     - ``make calibration`` (``runs/calibration.txt``): the calibrated code at +200 fF equals
       that at 0 fF at all five corners
   * - F4
     - Three 2 ms transients a corner do not fit CI.
     - high
     - One ΔC a corner in CI, the demodulator's filter opened to τ = 3.4 µs during the scan,
       settle times counted in carrier periods (24 on a pass's first code, 12 after).
     - the sign-off run's time for ``calibrate``: about 15 minutes of CPU a corner, against an
       aim of 6
   * - F5
     - Power-down leaves currents on and parks nodes where they conduct.
     - medium
     - PD breaks the reference diode's strap to VBN and pulls VBN to VSS, which turns off both
       tails, the Q sink and the servo, while the diode keeps sinking IREF. VBQ and VCN are parked
       at VDD, the demodulator's divider is opened at its top, and its clock is stopped, so the
       logic holds its code. The drawn core then had no switches of its own: its stage gates and
       outputs rest 0.3 to 0.6 V below VDD, where the inverter PMOS carries only leakage
       (``core_park`` in ``signoff/pending``).
     - ``pd_current`` at tt (1.4 nA, 380 nA at ff_hot, mostly the calibration block's
       minimum-length gates, see H5); ``wake`` and ``wake_readout`` at five corners; the latter
       missed at ss_cold (−1.04 % FS) until the park switches of J3
   * - F6
     - CALDONE rises before the read-out is valid: left at the scan's last state, the output is
       about 408 mV from the read-out at tt.
     - medium
     - The logic loads the found code, returns every line to read-out, waits 40 periods, then
       raises CALDONE.
     - ``cal_done_error`` within ±1 % FS at five corners, the output over 10 periods at CALDONE
       less that 100 µs later: 0.02 to 0.29 % FS

Review of the calibration and power-down as built
-------------------------------------------------

Measured on the landed circuit: CI on a clean clone, a calibration transient read as a waveform,
the logic alone in Icarus under mode changes, and the calibrate bench on a loaded machine. A
reading of the plan for the repairs added J3 to J5, and a reading of the documents J6. J1 and J2
apply once the bias is drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - H1
     - CALEN falling mid-scan and rising 20 µs later left the core on a scan code for good, with
       CALDONE low; after a finished calibration CALEN low and high put the found code back with
       CALDONE low.
     - high
     - CALEN low holds the logic at the start of its wait, so a calibration follows every rise.
       CALDONE is gated by CALEN and is high only at the end of a finished scan.
     - ``calctl`` cases: CALEN rising after reset with CALEN low, CALEN back after an abort,
       CALEN dropped for 10 clocks at code 14, CALEN low and high after CALDONE; each timed from
       its own start and judged on the code (0.95 of the table's best), CALDONE and idle lines
   * - H2
     - A power-down during a scan resumed it on a chain still waking, because the logic did not
       see PD.
     - medium
     - PD sets a flag in the logic asynchronously, since its clock stops low in power-down. On
       the first edge after wake-up a scan under way starts again from its 100-period wait. The
       flag gates every control line low at once.
     - ``calctl`` case with PD pulsed for 40 µs early in the SNSP pass, the emulated chain
       reading three times too high for 40 clocks after PD falls; planted fault
       ``pd_unseen`` (the flag not set by PD) fails five checks; ``calibrate`` run at tt with
       PD pulsed 600 µs into the scan in ``make calibration``
   * - H3
     - The benches stopped ngspice after 20 or 25 minutes, so sound calibrate runs failed on a
       busy machine.
     - medium
     - No bench sets a time limit of its own. A run is bounded by its stop time and step, and
       the sign-off tool's ``minutes`` is the only clock.
     - CI's wall time on a clean clone
   * - H4
     - The AC sweep and a read-out transient disagree by 8 to 12° at the demodulator at the slow
       corners, and nobody knew all of why.
     - medium
     - Found, and reduced but not removed. The stage-1 feedback NMOS, at 0.10 V of overdrive, pass
       a current that grows faster than their drain-source voltage even with the gate on the
       channel's mid-point, so their conductance at the carrier rises with the output's swing (5 to
       8 % on the side where the common mode adds to the signal at ss_cold), which the sweep does not
       see. With linear resistors in their place the two agree within 1°. Four segments and p-wells
       on each segment did not help. The common-mode feedback of H6 takes the gap from 7.3 to 5.8° at
       ss_cold; CI gives 3.9 to 5.8° over the five corners. ``cal_gain_ratio`` stays in ``signoff/pending``.
     - ``readout.phase_gap_deg`` at five corners in CI (transient less AC, +100 fF); one experiment
       a hypothesis in ``doc/failures.rst``
   * - H5
     - 380 nA in power-down at ff_hot, almost all in the calibration block's minimum-length
       PMOS held off across the supply.
     - low
     - Those PMOS are 0.25 µm long and widened to keep their drive (clock buffer, test drivers,
       latch tail), or 0.5 µm long where they only hold a level (COMP driver, result latch).
     - ``pd_current_corners`` at every corner; ``cal_idle_power`` and ``cal_decisions`` kept
   * - H6
     - The CMRR stretch row moved across its limit when the draw moved, with the circuit unchanged.
     - medium
     - Stage 1's output common mode now feeds its tail's gate through two 0.5 pF taps, so stage 1
       no longer raises the sense nodes' common mode at the slow corners, and less of it reaches
       the later mismatch. The stretch rows are judged in CI's draw at tt (2.2 mV, 40.5 dB) and recorded
       in a second draw at tt and ss_cold; the offset at ss_cold stays missed in CI's draw (6.0 mV).
     - ``cmrr`` and ``offset`` in CI at tt; ``make mismatch``, second fixed-seed draw of 20 samples
       at tt and ss_cold (``runs/mismatch.txt``)
   * - J3
     - Parking the stage outputs at VDD would make the feedback gates' step at wake-up larger.
     - high
     - The outputs are not parked. For about 25 µs after PD falls (and throughout power-down) a
       PMOS switch ties each segment gate to VCN, and NMOS switches join each stage's outputs,
       its common-mode tap and its cross-coupled gates, the nodes that settled through 2.5 to
       4 MΩ. The bias makes the release from a 4 MΩ and 6 pF delay that draws no current.
     - ``wake`` and ``wake_readout`` at five corners on the drawn core: −0.20 to −0.33 % FS
       within 150 µs, settled in 51 to 62 µs; ``pd_current`` at tt; three recorded trials in
       ``doc/failures.rst``
   * - J4
     - CALDONE would stay high through power-down and wake-up while the read-out is invalid.
     - medium
     - The power-down flag drops CALDONE at once. After wake-up the logic keeps the code and
       raises CALDONE again after 100 periods.
     - ``calctl`` case with PD pulsed after CALDONE: CALDONE low through PD, high again after
       40 to 110 clocks on the same code
   * - J5
     - The logic's bench ran its clock through power-down and counted a calibration on CALEN
       rising as a miss.
     - high
     - The bench's clock is the carrier gated by PD, stopping low as the demodulator's does.
       ``user_code`` and ``abort`` expect a calibration when CALEN rises.
     - ``calctl`` (26 cases); the logic of the previous release fails nine checks there
   * - J6
     - No document said when to calibrate again, or that figures assume exactly 1 µA of IREF.
     - low
     - README and datasheet say both; the gain falls with IREF.
     - ``runs/calibration.txt``; ``gain`` at ss_hot in CI
