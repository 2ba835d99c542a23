Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported ten faults (R1 to R10). A second reading of the
plan against the specification added three cases (C1 to C3). The table keeps each case, what we
changed, and the test or run that covers it. Figures are from the schematic, from the run of
``signoff run signoff/talc.toml`` on 2026-12-23 unless a bench is named.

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
       f0 goes as 1/C. The chain is centred near 23.4 dB and spreads 22.2 to 24.1 dB over the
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
       through a 0.13 divider, and stays small against gf·(Cd + Cg + Co); a 25 fF MIM Cf adds
       margin. Loaded Q is 3.02 to 3.45, and the ring-down ratio at QTRIM 7 is at most 0.006.
     - ``q_loaded`` and ``no_oscillation`` (FTRIM 0 and 15, +200 fF) at five corners
   * - R5
     - Two starving sources do not fit under 1.62 V at ss_cold.
     - high
     - NMOS-side starving only, with wide inverter devices (pfet 180/0.5, nfet_01v8_lvt 180/2 in
       stage 1). Every row runs at ss_cold, and the crossing run adds ss at −40 °C with low
       passives and ff at 105 °C at 1.62 V.
     - every row at ss_cold; ``startup`` at ss_cold (100.5 us); ``make crossings``
       (``runs/crossings.txt``)
   * - R6
     - Noise budget cannot be met as split; ss_hot exceeds 60 nV/√Hz.
     - high
     - Both stages run at 1.5 times the first current (71.6 µW in all), stage 1's Cd share is
       raised to 0.27, and its Q sources and cross-coupled bias resistors are quietened. Noise is
       45.9 nV/√Hz at tt and 57.7 at ss_hot.
     - ``noise`` at tt and ss_hot
   * - R7
     - The PMOS half of the triode resistor cannot reach triode.
     - medium
     - VCP sits at VSS and the nfet_01v8_lvt carries gf. The servo settles with only 0.08 to
       0.15 V of overdrive, not the 0.39 V the plan expected. At that level a triode device with a
       fixed gate is far from linear, so each feedback resistor is split into segments whose gates
       follow the channel and the body effect (see ``doc/failures.rst``). Linearity at ss_cold is
       1.01 %.
     - ``servo.vcn_v`` (1.57 V at tt) and ``servo.overdrive_v`` (0.113 V at tt); ``linearity`` at ss_cold
   * - R8
     - The demodulator's transmission gates switch off on the positive peaks at ss_cold.
     - medium
     - The stage-2 outputs are AC-coupled through 4 pF and re-biased to 0.4 V through 4 MΩ.
     - ``function`` at ss_cold (525 mV); ``demod`` bench (gain ratio 0.949 at a 0.55 V input
       common mode at ss_cold)
   * - R9
     - Each stage's input is a lossy load at 500 kHz that stage 1's Q and the model must include.
     - medium
     - Every tune and readout run simulates the whole circuit, so stage 1's Q is set with stage 2
       and the demodulator attached. The model is not built yet and is listed.
     - ``q_loaded``; ``model_gain`` when the model lands
   * - R10
     - A 4-bit binary trim cannot give 2.0x with steps of 6 % or less.
     - medium
     - Trim of all frequency-setting capacitance, range 2.0x; the peak is interpolated.
       The best-code error is −1.92 to +0.77 %, with ss_hot on code 1 and ff_cold on code 14.
     - ``f0_error`` at five corners; ``test_peak_between_coarse_grid_points``
   * - C1
     - The cross-coupled gates see the full output swing, and their exponential gn grows with
       level, so Q and gain grow with ΔC.
     - high
     - The gates are driven through a 0.107 MIM divider and biased from a common-mode tap of the
       outputs (a bias resistor to the opposite output passed signal beside the divider and led
       the drive by 30°). At +200 fF the divider holds each gate near 19 mV, and linearity is met
       at every corner.
     - ``cross_swing`` (``readout.cross1_mv``, at most 50 mV differential; 33.2 to 39.3 mV);
       ``linearity``
   * - C2
     - ``model_gain`` has no lower limit, so a model that reads low passes.
     - medium
     - The model is not built yet. Its pending entry carries the rule: ``gain_error_db`` is model
       gain less transistor gain, and the project adds a lower bound of −1 dB when it lands.
     - ``model`` on the pending list
   * - C3
     - The start-up row compares the circuit with its own final state, so a stuck bias passes.
     - high
     - The startup bench compares the state at 300 µs after a ramp from zero with the operating
       point the other benches start from, and prints the servo's reference drop. Two rows of the
       project hold them.
     - ``startup_state`` (at most 0.40 mV off) and ``startup_live`` (reference drop at least
       55.9 mV) at five corners
