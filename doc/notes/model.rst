Model of the loop, rejection, noise and offset
==============================================

The model in ``model/`` describes VIEL as the small-signal node equations of
its split-length loop. It takes every parameter from simulations of the blocks
alone at the corner and load of the row, and it predicts the rejection against
frequency, the phase and gain margins, the output noise from 10 Hz to 10 MHz,
the DC error from offset and the 50 uA to 10 mA load step. The ``model`` bench
runs the blocks, fits the equations, runs the whole regulator's rejection, loop
and noise decks on transistors at the same corner and load, and prints each
prediction beside the transistors' figure.

Equations
---------

The amplifier has three nodes: the reference-side split node (``Vy``), the
first-stage output (``V1``) and the gate (``V2``). ``u`` is the voltage at the
amplifier's feedback input and ``Vr`` the voltage at its reference input. These
extend the node equations of section 7.3.5 of the thesis "Development of an
Area Optimized, EMC Robust Power Management for Automotive Impedance
Monitoring", with the split node and the tail carried explicitly::

    split:  (gY + s C_Y) Vy - s Cc V2            = gmy u + gmy_r Vr
    out1:   Y1(s) V1 - k gY Vy - s Cm V2         = gmd (1 - s/zd) M(s) u + R(s) Vr
    gate:   (1/R2 + s C2 + Yg(s) + s Cc) V2 - s Cc Vy + (gm2 - s Cm) V1
              + s (Cgs + Cgd + Cgb + Cgv + C_cb_gate) V2 - s Cgs Vout - s Cgd Vd
              = s Cgv Vin

    Y1(s) = 1/R1 + s C1 + s C1x / (1 + s R1x C1x)
    Yg(s) = s Cg / (1 + s Rg Cg)
    M(s)  = 1 / (1 + s/pm)
    R(s)  = gmd_r (1 - s/zr) / (1 + s/pr)

The pair's signal enters in two places. ``gmy`` is the current that it drives
into the split node, and ``gmd`` the current that reaches the first-stage output
through the mirror. The mirror's path has its pole ``pm`` and a right-half-plane
zero ``zd``, because a faster path of opposite sign takes over above it. The
small part ``C1x`` of the first-stage output's capacitance sits behind ``R1x``.
``C_Y`` is the split node's capacitance with ``Cc`` included.

The tail node sets the split node's conductance ``gY`` and the fraction ``k`` of
the current entering the split node that reaches the first-stage output. That
current leaves through the drain-side half (``g_b``) straight into the output,
or through the triode source-side half (``g_a``) into the tail. At the tail it
divides between the tail's own admittance ``Y_t = g_t + s C_t`` and the
feedback half, whose share the mirror subtracts::

    g_f  = g_a g_b / (g_a + g_b)
    Y_ta = g_a (g_f + Y_t) / (g_a + g_f + Y_t)
    gY   = g_b + Y_ta
    k    = g_b / gY - M(s) (Y_ta / gY) g_f / (g_f + Y_t)

With equal halves and a still tail (``Y_t = 0``) this gives ``k = 1/2``, and with
a source-side half three times longer ``k = 3/4``. The follower, the divider
and the load close the loop at the output and the tap::

    vout:  -(gm + s Csg) V2 + (gm + gds + s Css + Yff + s C_top + s C_L) Vout
              - Yff Vtap - (gds + s Csd) Vd = s Csv Vin
    tap:   -Yff Vout + (Yff + 1/R_bot + s C_tap) Vtap = - s C_in u

    Yff = 1/R_top + s Cff / (1 + s Rff Cff)

``C_L`` holds the output capacitor, the 10 pF of the benches and the wire
estimate on VOUT. The follower's capacitances are not reciprocal, so its gate
row (``Cgs``, ``Cgd``, ``Cgb``) and its source row (``Csg``, ``Csd``, ``Css``)
are read separately. ``Cgv`` and ``Csv`` couple the gate and VOUT straight to
VIN. They are zero on the schematic and hold the wiring of an extraction.

The follower's drain ``Vd`` is the cascode's source. VIN reaches it through the
cascode's output conductance ``gdsc`` against the cascode's ``gmc`` (its body
is on its source, so there is no body term), and the cascode's gate ``Vc``
reaches it through ``gmc``. The cascode's gate-drain capacitance ``Ccv`` carries
VIN onto ``Vc``, which the cascode bias holds. The bias copies the gate through
matched natives, lifts the copy by 0.10 to 0.19 V and drives ``Vc`` from two
native followers with about 100 pF of thick MOS capacitor to VSS. For small
signals that is the followers' ``R_cb`` beside ``C_cb``, towards a level that
follows the gate by ``F(s)``::

    drain:  (gm - s Cdg) V2 - (gm + gds + s Cds) Vout
              + (gmc + gdsc + gds + s Cdd) Vd - (gmc + s Cdc) Vc = (gdsc + s Cdv) Vin
    cgate:  -F(s)/R_cb V2 - s Ccd Vd + (1/R_cb + s C_cb + s Ccc) Vc
              = (s Ccv + G_cbv + s C_cbv) Vin

    F(s) = track / (1 + s/(2 pi f_track))

The drain row is the pass cell's own row, read with every terminal held, so its
capacitances need not match the gate and source rows. ``G_cbv`` and ``C_cbv``
are the bias's own coupling from VIN, through the floor device whose drain is on
VIN. ``R_cb`` is 13.6 to 18.4 kohm over the corners, so ``Vc`` is held by the
capacitor from about 100 kHz up.

The reference input sits behind the soft start's follower, its 9.8 pF and the
bench's 10 kohm, which hold it as ``R_ref`` beside ``C_ref``. The pair couples
the split node, the feedback input and the first-stage output onto it, and the
soft start couples VIN onto it through its ramp node, which follows VIN below
``f_rv``. The cascode bias's floor device has its drain on VIN and its gate on
VREF, so it couples VIN onto VREF, which the soft start's follower passes on.
That path is capacitive and enters ``C_rvd``::

    ref:    -s C_ry Vy - s C_r1 V1 + (1/R_ref + s C_ref + s C_r) Vr
              = s C_ru u + (G_rv + s C_rv / (1 + s/(2 pi f_rv)) + s C_rvd) Vin

The reference input is the loop's other input, so VIN on ``Vr`` reaches VOUT
with a gain of about 2, not reduced by the loop.

The loop gain is read as the loop bench reads it, by double injection at the
feedback input. ``Tv = -Vtap/u`` comes from ``u`` driven on its own. For ``Ti``
a unit current enters the closed loop at the feedback input, and ``x`` is the
part that enters the amplifier's input over the part that enters the tap. Then
``T = (Tv - x)/(1 + (Tv + 2) x)``. ``Tv`` alone counts the current that the
input capacitance carries from the source into the tap as loop gain. Above
10 MHz that current exceeds what the loop returns, and ``Tv`` read 4.5 dB less
gain margin than the bench at tt and 50 uA. The margins follow the loop bench's
rules: the phase margin at the worse of the first and last falling unity
crossings, and the gain margin where the lag first reaches 180 degrees above
the first crossing. The rejection is ``-20 log10 |Vout/Vin|`` with the loop
closed (``u = Vtap``).

For reading, ``model.loop.pole_zero`` gives the closed forms. The
gain-bandwidth is ``gm1/(k Cc)`` with ``gm1 = gmd + k gmy``, the dominant pole
``1/(k gm2 R1 R2 Cc)``, the gate pole ``k gm2 Cc/(C1 (C2 + Cc))`` and the output
pole ``(gm + G_load)/C_L``. The zero is ``gY/Cc`` when the whole pair current
enters the first-stage output. In VIEL most of it enters at the split node and
feeds the gate through ``Cc`` as well, which lifts the zero to
``gY gm1/(gmd Cc)``.

Noise, offset and load step
---------------------------

The output noise adds three densities in power, each through its closed-loop
path from the same equations:

- the amplifier with its bias generator, referred to the feedback input;
- the divider, at its free tap;
- the pass device with its cascode and clamp, referred to its gate.

The first two reach VOUT as a voltage in series with the amplifier's input, the
third as the current ``(gm + s Csg)`` times its density. The pass device's run
has the cascode bias on the cascode's gate, so the bias's noise that reaches
VOUT through the cascode is counted in the third. The reference's 10 kohm
source resistor is noiseless, as in ``bench/noise.spice``. The soft start's
follower adds no noise in the model. The total is
integrated from 10 Hz to 10 MHz with the density taken as a power law between
points, as ngspice integrates its own.

The DC error from offset uses the kit's threshold mismatch coefficients
(``sw_mm_vth0`` of the two g5v0d10v5 devices in the kit's ``models_global``), not
a mismatch simulation. The areas come from the amplifier's netlist as simulated,
the extraction where the amplifier is drawn. Each side of the split-length pair
counts as one device of both halves' area. The mirror's threshold error is a
current ``gm_n dV`` at the first-stage output and reaches the input divided by
``gm1``, with ``gm_n`` read from a test current into the diode node. The
3-sigma output error is three times the input sigma over the feedback factor,
times ``T/(1 + T)`` at DC.

The load step integrates the same node equations in time, with the pass
device's drain current taken from its swept gate voltage, since its gm grows
two hundredfold from 50 uA to 10 mA. The small-signal parts are those at 50 uA.
The tail, the mirror's zero and the split node's frequency dependence are taken
at their low-frequency values there. The cascode holds the follower's drain
still, and the reference input is taken as still.

Parameters
----------

The bench runs four decks from ``model/decks`` through the corner's header and
the simulated netlist, so that the drawn amplifier, clamp and pass device are
read from their extraction. No parameter is typed in.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
     - How they are obtained
   * - ``R_top``, ``R_bot``, ``Cff``, ``Rff``, ``C_top``, ``C_tap``
     - divider with both ends on sources, AC on each end
     - halves from the low-frequency transfer and self admittance, ``Cff`` and
       ``Rff`` fitted to the transfer admittance up to 100 MHz
   * - ``C_out``
     - output capacitor on a source
     - susceptance over frequency, 100 kHz to 10 MHz
   * - ``gm``, ``gds``, ``gmc``, ``gdsc`` and the capacitances of the gate,
       source, drain and cascode gate rows
     - pass cell and clamp at the row's load current plus the divider's, first
       as a follower with the cascode's gate on ``viel_cbias`` fed by an
       enabled ``viel_bias``, as in the core, then with each of the five
       terminals held where the follower settled, on its own source, and AC on
       each in turn
     - real parts at 1 kHz, capacitances from the susceptances
   * - ``R_cb``, ``C_cb``, ``track``, ``f_track``, ``G_cbv``, ``C_cbv``,
       ``C_cb_gate``
     - ``viel_cbias`` with an enabled ``viel_bias``, its gate input held at the
       pass device's gate voltage, a free copy on a VREF of its own to find its
       output level, then its output held there, AC on the output, the gate
       and VIN in turn
     - ``R_cb`` and ``track`` at 1 kHz, ``C_cb`` and the couplings from the
       susceptances, ``f_track`` as one pole fitted up to 100 MHz
   * - ``R_ref``, ``C_ref``, ``G_rv``, ``C_rv``, ``f_rv``, ``C_rvd``
     - the same run: soft start running, VREF behind the bench's 10 kohm with
       the held ``viel_cbias`` on it, the soft start's output held at 0.6 V, AC
       on the output and then on VIN
     - ``R_ref`` at 1 kHz and ``C_ref`` from the susceptance, the VIN coupling
       fitted up to 100 MHz
   * - ``R1``, ``C1``, ``R1x``, ``C1x``, ``gm2``, ``Cm``
     - amplifier with its bias, gate held at the pass device's gate voltage,
       feedback input trimmed until no current flows into the gate, test current
       into the first-stage output
     - ``Y1(s)`` fitted up to 100 MHz, ``gm2`` and ``Cm`` from the gate current
   * - ``g_a``, ``g_b``, ``g_t``, ``C_t``, ``C_Y`` (so ``gY`` and ``k``)
     - first-stage output shorted for signals by 1 F, test current into the
       split node
     - tail equations fitted to the split node's admittance, the current reaching
       the output and the tail voltage, 1 kHz to 3 MHz
   * - ``gmy``, ``gmd``, ``zd``, ``pm``
     - first-stage output shorted, feedback input driven
     - ``gmy`` from the split node's voltage, ``gmd (1 - s/zd)/(1 + s/pm)``
       fitted to the remaining current up to 100 MHz
   * - ``Cc``, ``R2``, ``C2``, ``Rg``, ``Cg``
     - first-stage output shorted, gate driven
     - ``Cc`` from the split node's voltage per gate volt, the rest fitted to the
       gate admittance less the ``Cc`` branch up to 100 MHz
   * - ``C_in``
     - feedback input driven
     - susceptance of the input
   * - ``gmy_r``, ``gmd_r``, ``zr``, ``pr``, ``C_r``, ``C_ry``, ``C_ru``,
       ``C_r1``
     - the reference input held at 0.6 V in every run above, the current into
       it recorded, and one more run with it driven and the first-stage output
       shorted
     - ``gmy_r`` and ``R(s)`` as for the feedback input, with the zero in either
       half-plane; ``C_ry`` from the split node's run, then ``C_ru``, ``C_r`` and
       ``C_r1`` from the runs that drive each
   * - noise densities
     - ``.noise`` of the amplifier with its gate free, the divider with its tap
       free and the pass device as a follower loaded by its current
     - the amplifier's and the pass device's referred to their inputs, the
       divider's at its tap

The wiring capacitance between the blocks is read from the core's flat
extraction, which the bench lists among its cells: the capacitance to VSS of
each net of ``viel_core`` (``refss``, ``drain`` and ``cgate`` as well), less what
each block's own extraction carries on the ports joined to that net (9 fF on the gate, 118 fF on VOUT, 11 and 4 fF on
the two feedback nets in the CI run of commit dc44915). The bench prints each fitted parameter, the amplifier fit's
error against its own runs at 1 MHz (``amp_fit_*_error_pct``) and the tail
fit's residual, so that you can see how well the equations hold at each corner.

Running it
----------

You can run the bench at one corner and load with::

    signoff sim signoff/viel.toml model --corner ss_hot --samples 0 --at iload=10m

It takes 20 to 40 s for each load on one core, most of it in the three
transistor decks. The figures of the rows are ``psrr_1m_error_db``
(model_agreement, the magnitude of the model's rejection at 1 MHz less the
transistors') and ``noise_uvrms`` (the output_noise stretch row, the model's).
``gm_error_db`` is the model's gain margin less the loop bench's, with its
sign. Every prediction is printed as ``NAME_model`` beside ``NAME_transistors``
where a deck gives one. ``cgate_pass_v`` and ``cgate_bias_v`` are the cascode
gate's level in the pass cell's run and where the cascode bias sets it in its
own run, so that you can see whether the two agree. The load step's transistor
figure comes from the ``load_step`` bench, which takes about 20 s at one
corner, so the model bench does not run it. A failed simulation, a missing
output file, an unreadable number or a failing value of a transistor deck makes
the bench exit non-zero.

``tests/test_model.py`` checks that every deck in ``model/decks`` connects each
cell of ``cir/`` by its own port list, with its bias lines on those of a bias
generator and every cell enabled.

Results
-------

The figures below come from one run of the bench at each corner, both loads,
with::

    signoff sim signoff/viel.toml model --corner CORNER --schematic --out DIR

outside CI, with every block simulated from its schematic and the cascode bias
from ``cir/viel_cbias.spice``. Rejection is in dB, margins in degrees and dB,
noise in uVrms.

.. list-table:: Rejection, model against transistors
   :header-rows: 1

   * - Corner, load
     - 1 MHz, model
     - 1 MHz, transistors
     - Error
     - 10 MHz, model
     - 10 MHz, transistors
   * - tt, 50 uA
     - 54.75
     - 54.68
     - 0.07
     - 70.90
     - 70.61
   * - tt, 10 mA
     - 53.52
     - 53.47
     - 0.05
     - 53.39
     - 53.15
   * - ss_cold, 50 uA
     - 55.15
     - 55.01
     - 0.14
     - 69.34
     - 69.09
   * - ss_cold, 10 mA
     - 50.37
     - 50.30
     - 0.07
     - 49.57
     - 49.35
   * - ss_hot, 50 uA
     - 55.47
     - 55.40
     - 0.07
     - 67.74
     - 67.51
   * - ss_hot, 10 mA
     - 48.99
     - 48.87
     - 0.12
     - 46.88
     - 46.34
   * - ff_hot, 50 uA
     - 53.55
     - 53.46
     - 0.09
     - 71.81
     - 71.48
   * - ff_hot, 10 mA
     - 54.33
     - 54.27
     - 0.06
     - 55.29
     - 54.95

.. list-table:: Margins and output noise, model against transistors
   :header-rows: 1

   * - Corner, load
     - Phase margin
     - Gain margin
     - gm_error_db
     - Noise
   * - tt, 50 uA
     - 67.5 / 67.6
     - 23.0 / 23.4
     - -0.41
     - 46.6 / 47.2
   * - tt, 10 mA
     - 91.0 / 91.2
     - 18.3 / 18.8
     - -0.51
     - 47.6 / 49.6
   * - ss_cold, 50 uA
     - 72.8 / 72.9
     - 24.6 / 25.0
     - -0.43
     - 40.2 / 40.8
   * - ss_cold, 10 mA
     - 92.3 / 92.6
     - 18.5 / 19.0
     - -0.44
     - 41.4 / 43.5
   * - ss_hot, 50 uA
     - 64.6 / 64.6
     - 23.8 / 24.3
     - -0.43
     - 49.0 / 49.7
   * - ss_hot, 10 mA
     - 91.0 / 91.2
     - 18.7 / 19.3
     - -0.63
     - 51.3 / 53.9
   * - ff_hot, 50 uA
     - 62.5 / 62.4
     - 20.9 / 21.2
     - -0.33
     - 54.2 / 54.8
   * - ff_hot, 10 mA
     - 89.2 / 89.5
     - 18.1 / 18.7
     - -0.64
     - 54.7 / 56.8

The cascode bias's parameters barely move with the load, so the table gives
them at 50 uA. The shift is the cascode gate's level above the gate in the pass
cell's run, at 50 uA and at 10 mA.

.. list-table:: Cascode bias as fitted
   :header-rows: 1

   * - Corner
     - ``R_cb``
     - ``C_cb``
     - ``track``
     - ``f_track``
     - ``C_cb_gate``
     - Shift
   * - tt
     - 15.3 kohm
     - 100.8 pF
     - 0.974
     - 5.3 MHz
     - 34 fF
     - 0.142 / 0.137 V
   * - ss_cold
     - 17.1 kohm
     - 101.3 pF
     - 0.975
     - 3.9 MHz
     - 33 fF
     - 0.102 / 0.098 V
   * - ss_hot
     - 18.4 kohm
     - 100.5 pF
     - 0.975
     - 3.2 MHz
     - 36 fF
     - 0.165 / 0.158 V
   * - ff_hot
     - 13.7 kohm
     - 100.2 pF
     - 0.972
     - 7.1 MHz
     - 35 fF
     - 0.190 / 0.182 V

The load step and the offset do not depend on the row's load. The load step's
transistor figure is the ``load_step`` bench's with 10 pF, run once at each
corner with ``signoff sim ... --schematic``.

.. list-table:: Load step, offset and the fitted split-length figures
   :header-rows: 1

   * - Corner
     - Load step, model
     - Load step, transistors
     - Offset, 3 sigma at VOUT
     - k
     - gm1/(k Cc)
     - Zero
   * - tt
     - 85.4 mV
     - 87.1 mV
     - 7.9 mV
     - 0.955
     - 1.66 MHz
     - 16.8 MHz
   * - ss_cold
     - 79.5 mV
     - 81.1 mV
     - 8.2 mV
     - 0.957
     - 1.36 MHz
     - 12.2 MHz
   * - ss_hot
     - 111.7 mV
     - 113.9 mV
     - 7.6 mV
     - 0.944
     - 1.32 MHz
     - 12.3 MHz
   * - ff_hot
     - 94.3 mV
     - 97.7 mV
     - 7.6 mV
     - 0.951
     - 2.00 MHz
     - 22.3 MHz

The tail moves little. At tt it follows the split node by about 6 %, and the
fit gives it a conductance to ground of 240 to 290 uS over the corners with a
capacitance near zero. The lower halves' own transconductance, which the tail
equations leave out, is what holds it, and the fit takes it into ``g_t``. The
source-side half comes out 17 to 22 times weaker than the drain-side half, so
94 to 96 % of the ``Cc`` current reaches the first-stage output, more than the
7/8 that a still tail with a length ratio of seven would give.

Where the model and the transistors differ
------------------------------------------

The model's rejection at 1 MHz lies within 0.14 dB of the transistors' at
every corner and load, so model_agreement is met with a wide margin. The
amplifier fit misses its own runs by 0.7 to 0.9 % (gate held) and 1.0 to 2.0 %
(gate driven) at 1 MHz. The rejection at 10 MHz reads 0.2 to 0.55 dB high.

With the cascode in, VIN reaches VOUT mostly through the reference input at
50 uA. VIN moves the soft start's ramp node and, through the cascode bias's
floor device, VREF. The soft start's follower passes both onto the reference
input, and the loop copies the reference input to VOUT with a gain of about 2.
With the reference input held, the model reads 59.8 to 63.4 dB at 50 uA, 4 to
10 dB above the transistors, and 50.2 to 60.6 dB at 10 mA. The floor device's
share alone is 0.8 dB at tt and 50 uA, read by moving the bias's VREF to a
separate source in the bias run. A first version of the bias run had a second,
free copy of the bias on the same VREF, which coupled VIN twice and read the
rejection 0.8 dB low at tt and 50 uA.

The cascode bias's source impedance matters as much as the cascode itself.
With the bias's output left open, the model reads 31.3 dB at tt and 50 uA,
and with ``Ccv`` set to zero it reads 0.4 to 2.5 dB more over the corners. The
bias's tracking of the gate changes the rejection by at most 0.02 dB and the
gain margin by at most 0.01 dB, so one pole is enough for ``F(s)``, although
at tt it takes 3 degrees more lag at 1 MHz than the bias run shows.

The gain margin reads 0.33 to 0.64 dB low and the phase margin within 0.25
degrees. The reference input's impedance takes 1.1 to 1.3 dB of gain margin at
50 uA and 0.2 to 0.4 dB at 10 mA. Before the loop gain was read by double
injection, the model's gain margin read 4.5 dB low at tt and 50 uA, as
described under Equations.

The model's noise lies 0.5 to 0.7 uV below the noise bench at 50 uA and 2.0 to
2.6 uV below it at 10 mA. The model leaves out the soft start's follower. The
shortfall was not traced further.

The offset has no transistor figure in this bench. It holds the pair's and the
mirror's threshold mismatch only. The dc rows with 30 mismatch samples also
see the bias generator, the second stage, the divider's ratio and the
systematic error.

A first version modelled the mirror's path as one pole and the first-stage
output as ``R1`` and ``C1`` alone. Its rejection at 1 MHz already agreed within
0.08 dB at every corner and load, but at 10 mA its gain margin read 18 to
20 dB against 12.8 to 14.3 dB on the transistors, and its rejection at
10 MHz 2.3 to 2.9 dB low. Replacing one fitted part at a time with the
amplifier's own measured response at tt and 10 mA showed that the mirror
path's right-half-plane zero and the branch ``R1x``, ``C1x`` made the
difference, and both were added.

Planted fault
-------------

The fault ``outcap_on_vin`` ties the output capacitor's bottom plate to VIN in
``cir/viel_core.spice`` and in the core's layout script, so that the extracted
macro carries it. The model takes the capacitor from its own cell, which is
unchanged, while the regulator couples 200 pF from VIN onto VOUT. In the CI run
of commit dc44915 the model's error at 50 uA was 30.1 to 32.8 dB at the four
corners, so model_agreement fails. At 10 mA the pass device's gm holds VOUT
against the capacitor, and the error is only 1.5 to 2.3 dB.
