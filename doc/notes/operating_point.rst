Operating point with the modes
==============================

Symptom
-------

Once the enable, detector and soft start were in, the benches that start
from an operating point gave wrong results: the noise bench at tt and
10 mA found VOUT at -0.98 V, the loop at -40 C and 10 mA had no loop gain,
and at ss_cold and 50 uA VOUT came out at 0.58 V.

Cause
-----

Two things. The DC solver fails on the whole circuit (the level shifter's
latch, the detector's hysteresis and the soft start together; with any one
of them replaced by a fixed level it converges) and falls back to a
transient of 10 us, which stops halfway up the soft start's ramp. And an
ideal current sink on VOUT from the first instant pulls VOUT below ground,
where the off state's switches, whose gates sit at VSS, conduct: the gate
hold ties the gate to the negative VOUT and the pass device stays off. That
state is a true solution with an ideal sink, which no powered load is.

Fix
---

Every regulator bench takes its operating point from a 60 us transient with
all sources at their start values (``optran 0 0 0 100n 60u 0``), long enough
for the soft start at every corner. The benches with a current load draw it
through a source that follows the load only above 0.9 V and fades to nothing
below 0.3 V, as a powered circuit does. Above 0.9 V it is the same ideal
sink, so the small-signal benches are unchanged. A junction diode on VOUT,
tried first, still let the latch hold at -40 C.

The load-step and line-step benches now also fail an output that is not
within 3 % of 1.2 V before the first edge, because with the new load a dead
output reads no deviation at all.

The dc bench with the cascode
-----------------------------

Symptom: with the cascode and its bias in the macro, the dc bench took 95 s
a run at tt, and sign-off runs it some 120 times (30 mismatch samples and the
nominal run at each of four corners); a CI run on 8 cores of commit b334d2c
was still in its planted faults after 86 minutes.

Cause: under signoff's compatibility mode (``ngbehavior=hsa``) the DC
solver no longer converged from one load point of the sweep to the next, so
every one of its 21 points took its own 60 us transient. Outside that mode,
and with the same extracted netlist, the sweep converged from point to
point; raising the sweep's iteration limit (``itl2=2000``) did not help
under it, and letting each point try a Newton iteration first
(``optran 1 0 0``) made each point slower still, since the iteration fails
before the transient runs. The cause inside the solver was not found.

Fix: the dc bench drives its load as a staircase in one transient: the 21
levels of the sweep, each held 8 us behind a 1 us ramp, read over the last
1.2 us of each level. It takes 19 s a run at tt. At tt the output at every
level agrees with the sweep's point within 6 uV; the cascode gate's lift
and the cascode's drain-source voltage still lag the sweep by up to
0.42 mV, in figures printed for the datasheet that no row reads. A
known-answer case whose output reaches each level with a 0.5 us lag checks
that only settled levels are read.
