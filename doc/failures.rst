Design failures
===============

Each entry is a failure met while building the first circuit, with its cause and what we did.
Runs are at tt on the schematic unless a corner is named.

Stage 1 far below its centre frequency and gain
-----------------------------------------------

The first stage 1 used nfet_01v8_lvt at l = 0.5 and two feedback units in parallel. The chain
peaked at 400 kHz at FTRIM 7 with 13 dB of gain and a loaded Q of 2.6. The inverter NMOS had a
gds of 4 µS, as large as gf, so the output conductance took most of the damping. We lengthened
the NMOS (first to 1 um, later 2 um), used a single feedback unit and scaled the capacitors to
bring FTRIM 7 back near 500 kHz.

Gain at ff_hot below 20 dB
--------------------------

The first five-corner run gave 16.9 dB at ff_hot and 20.7 dB at tt. The spread (4.7 dB) was
inside the plan's 6 dB, so the chain was only centred too low. Raising stage 2's Cd and making
its feedback device twice as long moved the chain to 24.5 dB at tt and 21.4 dB at ff_hot.
The larger stage-2 swing made linearity worse (see attempt 3 below).

Linearity: three attempts
-------------------------

The five-point read-out compresses at ±200 fF at every corner. The row stays unmet and listed.

Attempt 1, feedback gate at VCN. With the plain triode NMOS the read-out was 5.0 % FS at tt and
3.7 to 6.5 % over the corners. The output common mode rose 46 mV from 50 to 200 fF. The servo
leaves the feedback device only 0.11 V of overdrive, and a triode device with its gate fixed
passes a mean current of beta·v²/2 for an output swing v. The gate node's only DC path is that
device, so the stage shifts its common mode by about v²/(2·Vov) until the mean current is zero,
which lowers gf and the centre frequency at full scale. Two side trials did not help: four
devices in series (each sees a quarter of the swing) compressed more, and a 6 um long device
raised VCN by only 85 mV.

Attempt 2, bootstrapped feedback gate. The NMOS gate now hangs from VCN through 4 MΩ and rides
at half the output swing through two 0.5 pF MIMs, which keeps the channel's mid-point overdrive
constant. The common-mode shift fell to 9 mV. We also took the cross-coupled gates' DC from a
common-mode tap: their bias resistor had gone to the opposite output, where it passed signal
beside the 0.2 pF divider capacitor and led the gate drive by about 30 deg. That phase made the
negative conductance partly reactive, so its growth with level moved the centre frequency. The
QTRIM segments were moved from drain switches to gate switches so that no switch carries signal
current. Result: 3.3 % at tt, 3.25 to 4.55 % over the corners, at 20.7 dB of gain.

Attempt 3, gain re-centred. With the gain raised by 3.9 dB (see above) the read-out is 5.0 % at
tt and 4.5 to 5.9 % over the corners. Stage by stage, stage 1's gate swing compresses by about
4 % and stage 2 by about 5 % at full scale. Both pairs share one NMOS tail, so each behaves as a
weak-inversion differential pair whose gm falls by about (v/2nUT)²/4, 4 % at 26 mV. The gate
swing budget of 25 mV is therefore too loose for 2 %. Lowering Cd/(Cd + Cg) raises the pair's
input-referred noise in the same ratio, and noise is already unmet, so the next step needs more
stage-1 current together with a smaller gate swing.

Servo replica and core feedback devices disagree
------------------------------------------------

At tt the core's feedback unit settles at 342 kΩ (small-signal, at zero drain-source voltage)
while the replica reads 300 kΩ across its 61 mV drop. Their mid-points differ by only 6 mV, so
the cause is not found yet; with 0.11 V of overdrive, a small difference in bias between the two
moves the resistance a lot. FTRIM absorbs the error at every corner (the best code is 4 to 11),
so we left it for the corner work.
