.. ==============================================================================
.. design_notes.rst : design failures of JINSA with their cause and fix
.. ==============================================================================

JINSA design notes
==================

Each note below is a failure met while the first cut was built, with its
cause, the fix and the run that showed it. Figures come from the schematic.

1 Sense amplifier stalled near mid-rail
---------------------------------------

The amplifier in the form of JINSA architecture, section 3, reached each NMOS and PMOS
gate of the latch through a series NMOS gated by a bitline. About 190 sizings
were tried in block runs of jinsa_sa. The best reached full levels 372 ps
after SE at tt with 80 mV on the bitlines, 791 ps at ss_cold, and never at
10 mV within 900 ps. The series NMOS conducts only once an output has fallen
a threshold below the bitline, so the gate nodes float at VDD at first, the
falling drains of the input pair couple each gate node down on the winning
side, and near mid-rail neither the series NMOS nor the bypass conducts well
at 1.08 V to 1.2 V.

The NMOS pair of the latch is now cross-coupled directly, and the
bitline-gated series NMOS, its reset bypass and its completion bypass act on
the two PMOS gates alone. The bitline that falls still gates the path that
would latch the wrong side. In slice mismatch runs the series devices moved
the offset by no more than the bisection step of 0.15 mV, so this form keeps
the structure of the adaptive latch resistance without a measurable benefit
to offset. The first cut still misses full levels 250 ps after SE at every
corner but ff_hot (row sa_full_levels, bench sa_decision), and that row is
open.

2 Sense amplifier offset of 22 mV
---------------------------------

The first sizing gave an offset sigma of 22.4 mV in bench sa_offset. Most of
it came from the latch NMOS pair, whose mismatch was divided by little gain
ahead of it. The latch NMOS were made 4 um by 0.26 um, the tail 3 um, and the
drains of the input pair are now reset to VDD. Sigma fell to 8.6 mV over 40
samples at tt, inside the specification's 10 mV, at the cost of speed.

3 Trim load switched through the source and drain
-------------------------------------------------

Trim capacitors switched at their own source and drain left a quarter of
their gate capacitance on the starved node when off, and code 0 took 259 ps
at tt. Each capacitor now sits behind a transmission gate. A PMOS-only switch
let go of the capacitor near the trip point when cold and spread the steps
by 23% at ss_cold, which the transmission gate also removed (bench
delay_codes).

4 Delay line reset and output fought the starved node
-----------------------------------------------------

The reset PMOS of the starved node took the slow replica wordline and fought
the pull-down, and the output inverter's NMOS fought its PMOS, so the output
tripped near 0.3 V. The reset PMOS now takes WLEN, which turns it off first,
and DLY is pulled up by a PMOS on the starved node alone and pulled down once
the replica wordline has fallen. A 0.5 um reset left the line partly charged
between codes, and was widened to 1 um (bench delay_codes).

5 Wordline fell long after SE
-----------------------------

WLEN was first dropped through SE and an inverter into a kit NAND4, and the
wordline fell 375 ps after SE at tt. WLEN is now a transistor NAND4 taken down
directly by the SE latch node. The row decoder's NAND3 pulled its output up
through a 0.45 um PMOS, which left the wordline falling 410 ps after SE at
ss_cold in bench ctrl_sequence. The PMOS on WLEN was widened to 0.9 um and the
driver's NMOS to 1.5 um, in the row decoder and in the delay line's replica
alike, and the wordline now falls 243 ps after SE at ss_cold (row
wordline_after_se, bench trimmed). Only the selected row's driver sees the
wider NMOS, while all sixteen WLEN inputs load WLEN, which is why the PMOS
stayed narrower (note 9).

6 Whole-macro runs took 45 s of CPU a cycle
-------------------------------------------

The first whole-macro run of access_time at tt and -40 C took 273 s of CPU
for six cycles. The load of the PSP devices took 95% of the analysis time,
and the default sparse solver with a relative tolerance of 1e-4 doubled the
number of iterations. The configuration now runs ngspice with KLU and its
default relative tolerance, which took the same deck to 102 s. The counter
of cells near their trip point, a behavioural source that reads 512 nodes,
costs 4% of that with KLU and 37% without it.

7 Cell leakage against the standby budget
-----------------------------------------

A minimum cell leaks 6.7 nA at ff_hot, against the 1.6 nA budget of JINSA architecture, section 5. In
sg13_lv_nmos the leakage rises with channel length (2.2 nA at 0.13 um and
18.7 nA at 0.5 um for a 0.15 um device at ff and 125 C), and a 0.15 um device
leaks more than a 0.2 um one, so the cell keeps minimum length, a 0.2 um
pass gate and a 0.3 um pull-down. The stretch row standby_leakage stays
open (bench standby).

8 Trim steps spread by 23% at ff_hot
------------------------------------

Once the row decoder's driver was widened (note 5), the replica wordline in
the delay line followed it, and the spread of the eight trim steps rose to
23% at ff_hot. DLY was pulled up by a 2 um PMOS from the slowly falling
starved node, so its own edge took part of each step. The PMOS is now 4 um,
and the unit capacitor was cut from about 10 fF to 7 fF, which shortens code
2 at tt from 224 ps to 201 ps. The spread is now at most 18% over the five
corners (row delay_step_spread, bench delay_codes).

9 Read energy over 2 pJ
-----------------------

The first whole-macro read at tt took 1.99 pJ, and 2.05 pJ once the row
decoder was widened (note 5). Over one read cycle the control block takes
0.98 pJ, the slices 0.82 pJ, the delay line 0.15 pJ and the row decoder
0.08 pJ, against the budget of JINSA architecture, section 5, of 0.90 pJ for clock, flops and control and 0.05 pJ
for the delay line. Thirteen kit flops take about 0.26 pJ of the control
block's share. The unselected bitlines discharge almost fully in the 480 ps
wordline pulse, so a shorter delay saves little: code 0 takes 1.99 pJ and
code 7 2.14 pJ. Narrowing the row decoder's WLEN PMOS from 1.2 um to
0.9 um, widening the driver NMOS that only the selected row sees, and the
smaller trim capacitor brought the read to 2.04 pJ. Dropping the reset of the amplifier's drain nodes gave
2.00 pJ but raised the offset sigma to 11.5 mV and made two wrong decisions
at ss_cold, so it was not kept. The row read_energy stays open.
