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

10 Latch resistance without a measurable benefit
------------------------------------------------

The bench sa_offset_reference builds, at run time, the same slice with the
gates of the two bitline-gated series NMOS moved to VDD, and runs it on the
same 40 seeds as sa_offset. On the schematic slice at tt the amplifier gave
9.04 mV and the comparison 8.80 mV, and no sample pair differed by more than
1.79 mV. The read mux opens at SE, so IN and INB float, and the input pair's
gate capacitance drags them down as the tail and the drains fall. In one
step of the bisection, IN fell from 1.19 V to 0.83 V within 100 ps of SE. A
series NMOS gated by that level conducts only once its output is below about
0.4 V, which is after the decision, wherever its PMOS gate node starts. The
comparison row keeps the effect measured.

11 Gate nodes held a threshold below VDD
----------------------------------------

One attempt was made at a form in which the series NMOS conduct from the
first millivolts of the decision. The reset bypasses of PG and PGB became
NMOS from VDD gated by the inverted SE, so both gate nodes sat a threshold
below VDD, a PMOS equalized PG and PGB while SE was low, and the completion
bypass was gated by a NAND of SE and the delayed SE so that it turned off as
soon as SE fell. PG and PGB sat at 0.82 V to 0.84 V at SE at tt. The offset
sigma was 9.76 mV against 9.43 mV for its own comparison over 40 seeds, 3.5%
worse instead of the 20% better that would keep it, so the form was not
kept. Two faults were met on the way. An NMOS-only reset left PG at 1.51 V
on one side and PGB at 0.8 V on the other, which made 2 to 4 wrong
decisions a corner, and the equalizing PMOS mended it. A completion path of
two series PMOS kept the last decision on the node between them and dumped
it on the output, which made 2 wrong decisions a corner on 10 mV reads after
opposite data, and a single completion device a side mended it.

12 Sense amplifier short of full levels
---------------------------------------

The row sa_full_levels asks for both outputs within 10% of the rails 250 ps
after SE. The NMOS phase pulls both outputs to about 0.5 V, where at 1.08 V
neither the NMOS nor the PMOS of the latch has much overdrive. Three
attempts were run in bench sa_decision on the schematic, each with zero wrong
decisions. The table below gives the worst rail error of each at the five
corners.

=======================================  =====  =======  ======  =======  ======
Attempt                                  tt     ss_cold  ff_hot  sf_cold  fs_hot
=======================================  =====  =======  ======  =======  ======
Present form                             48.9   53.0     24.8    54.3     57.9
1 Completion bypass 25 ps after SE       47.7   53.5     22.6    54.3     57.3
2 As 1, with a larger core               34.5   47.5     0.8     46.9     47.9
3 As 2, NMOS across the completion PMOS  32.3   49.2     0.9     44.0     49.3
=======================================  =====  =======  ======  =======  ======

The larger core of the second attempt has 4 um pull-ups, a latch NMOS of
0.13 um length and a 6 um tail. The second attempt raised the offset sigma to 13.10 mV over 40 samples,
over the specification's 10 mV. Even with the PMOS gates wired straight to
the opposite outputs and the larger core, ss_cold stayed at 48%. The row
stays open with these three attempts recorded.

13 Metal2 segments below minimum area
-------------------------------------

The first DRC run of the drawn slice found 15 M2.d errors. Nets whose track
segment held a single via landing were 0.29 um long. Every segment is now
stretched to 0.75 um before the tracks are packed.

14 Risers ran out of slots
--------------------------

Below the bitlines 23 to 29 nets needed a vertical riser at once, against
about 24 slots. The bitlines now sit on a 0.45 um grid of six slots a
column, the nets that pass the bitlines are placed first, and Metal4 takes
the risers where Metal3 is taken.

15 Implant spacing across abutted slices
----------------------------------------

PMOS pSD ended 0.1 um from the slice edge, so two abutted slices would have
had pSD 0.2 um apart against the 0.31 um of rule pSD.b. pSD now runs to the
edge where it comes within 0.31 um of it, and risers keep off the outer
slots, whose Via2 end caps broke rule V2.c1.

16 Write time of the extracted slice
------------------------------------

The extracted slice wrote in 0.66 ns at ss_cold against 0.33 ns on the
schematic. The write-select gates and the data inverters had been sized for
0.6 fF of wire, and the drawn nets carry 8 fF to 23 fF, much of it coupling
between parallel risers. Three row orders gave 0.64 ns to 0.76 ns, so the
layout alone could not meet the row. The write-select NAND and inverter were
doubled to 0.8 um and 2 um and the data inverters to 0.6 um and 1.2 um, and
the extracted slice now writes in 0.475 ns at ss_cold (bench slice_write,
configuration slice). The bench also ran its transient to 13.1 ns, because
at ss_cold the extracted run ended just short of the 13 ns at which it
measures.

17 Reads failed cold with the extracted slice
---------------------------------------------

With the drawn slice in the macro, every read at ss_cold and -40 C failed.
YSEL carries 13 fF to 19 fF of drawn wire in each slice, about 80 fF over
four, against the 10 fF for which the kit NOR2 drivers were chosen, so the
newly selected column's read select was still at 0.85 V when SE fired and
the amplifier saw about 4 mV. The column decoder now uses sg13g2_nor2_2.

18 Latch state out of reach of the extracted slice
--------------------------------------------------

Every whole-macro deck sets the output latches with .ic. On the extracted
slice the latch nodes are flat nets inside the slice, and a hierarchical
name that does not exist is a syntax error in ngspice. The output latch
now brings its two nodes out as ports, so the slice names them LATCH and
LATCH_B on the schematic and on the extracted slice alike.

19 Launch taken from the precharge gate
---------------------------------------

The first launch of the sense timing was the inverse of the kit NAND3 that
makes PRECHARGE_B. That node also drives the PRE_N gate, which delayed the
launch by about 40 ps, and SE at code 0 came 74 ps after the wordline. The
launch is now a transistor NAND3 of MOVED, CLOCK and ENABLED sized like the
WLEN gate, followed by a kit inverter.

20 Starved stage launched without the replica
---------------------------------------------

Gating the starved stage's foot from the launch directly, without the
replica wordline, made the pull-down of DLY fight its output PMOS for about
150 ps, and removed the interlock that holds PRE_N until the rows have
closed. The replica wordline was kept and is now driven from the launch.

21 SE latch loaded by the launch gate
-------------------------------------

A launch gate that also took SENSE_B, so that it would fall at SE, loaded
SENSE_B by 5 fF and slowed SE. The launch now falls with CLK alone. The
replica and DLY stay high through the read, which is harmless because the
SE latch holds SE and SE holds PRE_N high.

22 Trim step spread at ff_hot
-----------------------------

Driven from the new, lightly loaded launch inverter, the trim steps spread
by 20.2% to 21.5% at ff_hot (bench delay_codes), because the first cut's
WLEN edge had been slowed by 43 fF. A wider starved foot traded ss_cold
against ff_hot (3 um gave 20.9% at ss_cold, 4 um gave 24.7% at ss_cold and
13.2% at ff_hot). A 1 um NMOS in the WORDLINE_B inverter was kept, which
gave 18.8% at ss_cold and 19.3% at ff_hot on the schematic.

23 Code 0 over 15 mV at the fs process
--------------------------------------

With a 3.0 um SE driver PMOS, the fs process at 27 C and 1.2 V read 15.1 mV
at code 0. A 3.3 um PMOS moved SE about 3 ps earlier, and code 0 read
4.1 mV to 14.1 mV on the five processes with the schematic slice.

24 Split supply in the energy deck
----------------------------------

Splitting the control block's supply with 0 V sources inside the
subcircuit slowed the read-energy transient more than eightfold. The
net-by-net account of read energy is taken from saved node waveforms
instead.

25 Sense timing on the extracted slice
--------------------------------------

The sense timing was first centred on the schematic slice, where code 0 gave
4.1 mV to 14.1 mV on the five processes. The drawn slice carries about
26 fF of wire on SE and 13 fF to 19 fF on each YSEL, so SE rose in about
400 ps, code 0 gave about 65 mV, and reads with a column change failed
until the column decoder was widened (note 17). The trim search was then
run on the extracted slice with the SE driver PMOS at 3.3 um, 6.6 um,
9.9 um and 13.2 um, which gave 65.8, 17.9, 9.0 and 8.6 mV at code 0 at tt in
the lower polarity. Three further attempts moved SE and the replica
wordline against the ff process, where code 0 read 17.1 mV in its worse
polarity.

1. A 13.2 um driver and the replica wordline's wire load cut from 9 fF to
   6 fF gave 15.3 mV at ff, but the trim steps spread by 22.5% at ff_hot.
2. The wire load cut to 4 fF and trim units of about 11 fF gave 14.2 mV at
   ff and 93 mV to 121 mV at code 3 at the corners, but the steps spread by
   20.2% at ss_cold, because the faster replica shortens the first step.
3. A 5 fF wire load with the same units spread the steps by 20.9% at
   ss_cold.

The 16.5 um driver, the 9 fF replica load and trim units of about 9 fF were
kept, so every step stays within 20% (bench delay_codes). Code 0 then reads
up to 16.0 mV at the ff process and 16.2 mV at sf in the bench trimmed, and
the row sense_code0 stays open. These attempts ran as trim searches alone
on scratch decks with the extracted slice, on the sign-off run's stimulus
and analysis code.

26 Writes lost at tt in bench hold
----------------------------------

With the drawn slice and the new sense timing, bench hold made 5 bit errors
at tt and none at the other four corners. In the run of .ci/run, the writes
of addresses 42 and 12 drove the selected bitlines below 0.1 V about 0.4 ns
after their wordlines rose, and the wordlines stayed high for 12.4 ns, yet
the reads of those words returned the cells' state from before the write in
three and two bits.

The writes did not fail. With the states of rows 3, 5 and 10 saved, the
written cells held their new data until the precharge edge that follows
the first read, 148.1 ns into the run, where about twenty cells of those
rows changed state within one time step of the solver while every wordline
was low, and several of them swung across mid-rail at each following step.
The transient's largest step was 0.5 ns, and the solver took steps of 150
to 240 ps across the fall of PRE_N. No circuit can flip a cell whose pass
devices are off within 110 ps, so the flips are the solver's, not the
macro's. The same deck with steps held to 0.1 ns, to 50 ps, or at 0.5 ns
with reltol=1e-4 reads every word back without error, and the 0.1 ns run
was the fastest of the three (222 s against about 255 s for the original).

Fix: every whole-macro deck and the bench trimmed hold the transient's
step to 0.1 ns.

27 Read select toggled in every read
------------------------------------

The read mux opened at SE, so the select gate of the selected column in
each slice rose at SE and fell again with it, through a NAND of YSEL and an
inverted SE in every slice. With the slice drawn, those select nets carried
15 fF to 23 fF of wire each, and with SE and its four inverters they were a
large part of the 3.04 pJ read at tt (bench read_energy, extracted slice).

The amplifier's inputs are gates, so nothing requires the column to be cut
off at SE. The kickback of the input pair then pulls both bitlines of the
selected column down by about 0.4 V after SE, in common mode, which adds
to the column's restore charge but not to the decision.

Fix: the read select is an inverter of YSEL, and the selected column stays
joined to the amplifier through the decision. RSELB moves only when the
column changes. With the rows of the slice redrawn for the smaller mux, the
read took 2.66 pJ at tt (bench read_energy, extracted slice). The reads of
every corner's checkerboard after the kickback are covered by bench
trimmed and bench hold at the five corners.

28 Kit flops took a third of the control block
----------------------------------------------

The control block took 1.34 pJ of the 2.66 pJ read, of which its thirteen
kit flops took about 0.48 pJ. The kit's own timing library gives
sg13g2_dfrbp_1 11 fJ at the rising clock edge and 21 fJ at the falling edge
with its data at rest, at 1.2 V and 25 C, because every flop buffers its
own clock.

Fix: jinsa_flop, a static master-slave flop with minimum keepers, is
clocked by two phases that two inverters in the control block make once
for all thirteen flops. The toggle flop of the cycle timing is the same
flop, so the timing still starts one flop delay after the edge. The read
took 2.42 pJ at tt, and the access time at ss_cold rose by about 70 ps
(bench read_energy and bench access_time, extracted slice).

29 Wordline closed 160 ps to 200 ps after SE
--------------------------------------------

The rows closed from the output of the SE latch, which also drives the
16.5 um SE driver, so the close reached the wordline about 200 ps after SE
at tt and the half-selected bitlines fell to about 0.46 V.

Fix: the row closes from DLY through a NAND2 with READING, which carries
only the gates of the WLEN gate. DLY stays high until the replica wordline
has fallen after CLK, so the row cannot reopen in the cycle. The wordline
now falls 162 ps after SE at tt and the read took 2.40 pJ (bench
read_energy, extracted slice). A further 60 ps, from a tapered SE driver
with the predecode allowance lengthened by two inverters, saved only
0.03 pJ on a scratch deck of the same stimulus and was not kept, because
the remaining discharge of the half-selected bitlines costs only about
0.7 fJ a picosecond.

30 Select logic in every slice
------------------------------

Each slice decoded its own selects, an inverter of YSEL for each read mux
gate and a NAND of YSEL and WRITE with an inverter for each write mux gate.
Their outputs sat two rows of devices away from the mux that they drive, so
the four read select nets of a slice carried 15 fF to 23 fF of wire each,
and two of them moved at every column change.

Fix: the control block decodes YSELB, low on the selected column, which
drives the read mux gates of all four slices directly, and WSEL, the NOR of
YSELB and WRITE_B, which drives the write mux gates. The slice keeps no
select logic, its select lines run in the gate channels of the mux rows,
and it shrank from 767 um2 to 576 um2. The read took 2.20 pJ at tt against
2.40 pJ before (bench read_energy, extracted slice). The write mux now
opens one gate after WRITE_B instead of three, and bench slice_write times
the write from WSEL at the slice.

31 SE driver sized for the old wiring
-------------------------------------

The 16.5 um SE driver was sized for the first drawn slice. On the redrawn
slice a 6 um driver gives SE within 5 ps of the same time at tt, because the
SE latch then drives a smaller gate, and it saves 0.08 pJ a read. The reset
devices of the amplifier's outputs and drains went from 0.5 um to 0.3 um,
which still restores about 25 fF within 2 ns at ss_cold against a 13 ns low
half of the clock, and the cross-coupled NMOS from 4 um to 3 um. The read
took 2.08 pJ at tt (bench read_energy, extracted slice), and bench
sa_decision still makes no wrong decision at the five corners.

32 PRE_N beside one bitline of a pair
-------------------------------------

On the redrawn slice the trim search read every code about 20 mV lower in
one polarity than in the other, and the proof gave 50 mV to 76 mV at the
corners against the 80 mV of the row bitline_differential. The extraction
put 1.49 fF between PRE_N and BLB1 against 0.09 fF to BL1, and 0.59 fF on
BL2 alone, because the PRE_N riser took the slot beside those bitlines. PRE_N
rises while the bitlines float, so the coupling left about 35 mV of offset
in column 1 and 15 mV in column 2.

Fix: PRE_N and SE keep their risers at least one slot clear of every
bitline. The largest remaining PRE_N coupling is 0.57 fF, and both
polarities of the trim search now agree within about 14 mV at code 0 and
4 mV at code 3 (bench trimmed at the five corners, extracted slice).

33 Slice wiring charged at every read
-------------------------------------

After design note 31 the read took 2.08 pJ at tt against the specification's
2 pJ (bench read_energy, extracted slice). The net-by-net account of ``make
account`` gave the amplifier's outputs about 13 fF of extracted wire and
coupling each in every slice, beside about 10 fF of gates, and SE and PRE_N
carried 13 fF and 9 fF of wire in each slice. Every row had its gates below
it and its sources and drains above it, in two channels of its own, so a net
used by two neighbouring rows took two tracks and a riser between them. The
write mux sat between the precharge row and the read mux, which both take
PRE_N, so PRE_N had a track in each and a riser past the write mux.

Fix: each row of layout/jinsa_slice.py faces up or down, and a row may share
the channel between it and the next row, where a net of both rows takes one
track. The read mux sits under the precharge row and faces up, so the
bitlines meet the precharge drains and the read mux gates in one channel
and the drains of both muxes in the next. The Metal2 track pitch went from
0.42 um to 0.52 um, which lowers the coupling between neighbouring tracks
and lets a stub from one side end one lane above a stub of the other. The
latch and load rows, and the two rows of the completion delay, keep a
channel each, because their stubs would cross in a shared one. The facings
were chosen by extracting the slice for each of the 1024 facings of the
rows in this order and summing each net's extracted capacitance, weighted by
how often it switches in a read, and then keeping the amplifier balanced
(design note 34). The slice's extracted wiring went from 180 fF to 150 fF
(configuration slice, check pex), its area from 570 um2 to 571 um2, and the
read took 1.98 pJ at tt (bench read_energy, extracted slice).

34 Amplifier outputs with unequal neighbours
--------------------------------------------

The first slice drawn with faced and joined rows read 1.98 pJ, but bench
sa_offset gave offsets of -59 mV to -33 mV over its 40 samples, against a
spread about zero before, while its sigma stayed at 7.2 mV. In the trim
search every process then failed code 0 in the reads of 0, so every die
would trim to code 4. The extraction put 4.6 fF between OUT and VSS
against 1.2 fF on OUTB, because a VSS riser ran beside the OUT riser and
the full-width VSS track of the shared channel under the input pair sat
next to the OUT track alone. A bisection with the deck of bench sa_offset
on the kit's models without mismatch gave -48 mV, and -1 mV with 2.4 fF
added from OUTB to ground in the extracted netlist. That is about 20 mV for
each femtofarad of difference, so the latch's outputs must match in their
wiring far better than its devices do.

Fix: a net and its mirror image now take the same lane of a channel where
both are drawn, and the slots beside the risers of OUT and OUTB stay empty
along their spans. The facings were then taken in order of weighted wiring
from the least, and the first whose amplifier is offset by less than 3 mV
without mismatch was kept, at 2.7 mV in the same bisection against -16 mV
for the one before it. The chosen slice leaves 0.5 fF between the totals of
OUT and OUTB and reads 1.98 pJ at tt (bench read_energy, extracted slice).

35 Sense timing read with long steps and from a cold start
----------------------------------------------------------

The trim search at tt gave 98.8 mV at code 3 in its worst read of 0, and
the proof of the same code at the same corner 107 mV on the same column.
Scratch runs of the whole macro at ss_cold with the extracted slice and the
same deck as bench trimmed, reading the worst columns at code 3 in the
order idle, 0, 1, 0, 1, found two causes.

The first was numerical. Bench trimmed let ngspice take steps of up to
0.1 ns, and the wordline-to-SE delay then came out up to 12 ps wrong, by an
amount that changed from read to read, so identical reads gave 79.8 mV to
89.7 mV. With steps of at most 10 ps over the whole run the four reads gave
91.7, 94.4, 87.3 and 94.4 mV, at about six times the CPU time of the cycle.

The second is in the circuit. The first access after the start finds the
node between the delay line's starved device XSS and its switch XSN at its
DC level, 0.86 V at ss_cold, against 0.62 V in steady operation, where each
precharge leaves it only partly recharged through XSS. The starved node then
falls later, SE comes 5.5 ps later against the wordline, and the first read
of 0 gave 4.4 mV more than the second. In silicon this only favours the
first read after a long idle, so the steady reads are the ones that bound
row 4, and the proof's first read had been flattering it.

Fix: bench trimmed puts a PWL source with a corner every 10 ps from 0.5 ns
to 2.1 ns after the edge of each measured read. Each corner is a breakpoint,
so the timing of those reads is stepped finely while the rest of the run
keeps its long steps. The same four reads then gave 91.6, 94.2, 87.2 and
94.3 mV, within 0.2 mV of the fine run. A tighter reltol of 1e-4 gave them
within 0.7 mV at about twice the CPU time of the whole run, so the grid was
kept. The trim search, the step sweep and the proof now start with a read
of column 2, so no measured read is the first access. The proof reads each
polarity of the worst columns twice, once in an even and once in an odd
cycle, since the coarse runs had suggested a difference between them. The
fine runs showed none above 0.5 ps, so the extra reads only cover it.

Bench spread, which reads the same worst column at code 3, now takes the
same grid through its two measured reads, since steps that all its dice
share otherwise add an error of their own to each die's timing. In the
runs of ``signoff sim`` at tt on this tree, its deck of eight dice then
took 18 to 20 minutes of wall time and the run of XSS alone 22 minutes,
against about 11 minutes of CPU for the first deck with the long steps.

36 Trim accepted codes over the ceiling
---------------------------------------

The trim rule set the boundary code plus three, and rejected a die only when
that passed code 7. A die whose boundary lies at code 3 or 4 was then set to
code 6 or 7, which read about 260 mV and 300 mV at tt against the 250 mV
that JINSA architecture, section 5, allows at SE, and which hold the row
open longer in every read. Such a boundary needs about 60 mV of amplifier
offset, far beyond random mismatch but within the wiring offsets of design
notes 32 and 34 before they were found. No row saw such a die, because
bench trimmed proves only the nominal die's code.

Fix: jinsa/trim.py sets no code above 5 and rejects a die whose boundary
plus the guard passes 5, with the reason guard_exceeds_5 (pytest cases for
boundaries of 2 and 3). Bench trimmed reads the worst columns at code 5 at
each corner's own conditions, and the project row top_code_differential
holds the larger of those reads to 250 mV.

37 Wall-clock limit inside the command benches
----------------------------------------------

jinsa/ngspice.py stopped every ngspice run after 1800 s of wall time. A
proof deck of bench trimmed takes about 1450 s in CI with eight runs on
eight cores, and a clean-clone run of .ci/run with five more simulations on
the same cores ended SIGNOFF FAIL, because four of the five proofs were
stopped at 1800 s with no fault in the design.

Fix: no project code sets a wall-clock limit on a simulation. Each deck is
bounded by its own stop time and ngspice's step limits, and each bench by
the sign-off run's own time-out (minutes in signoff/jinsa.toml).

38 Sign-off target stopped at the first failing configuration
-------------------------------------------------------------

In the same run ``make signoff`` stopped when signoff/jinsa.toml failed, so
signoff/slice.toml was never run and printed no verdict.

Fix: the target runs ``signoff run`` on every configuration, and fails after
the last one if any of them failed.

39 Linear trim loads
--------------------

The first attempt at the margin of row 4 at ss_cold replaced the MOS gate
of each trim unit by the kit's MIM capacitor (cap_cmim, 2.63 um by 2.63 um,
about 10.8 fF, top plate on the load node), sized for the same step at tt.
The delay line's step stayed at 42.4 ps at tt and went from 60.2 ps to
65.5 ps at ss_cold, a ratio of 1.54 against 1.42, with the step spread
within 18.7% at every corner (bench delay_codes, schematic). Bench trimmed
gave 92.8 mV at ss_cold against 82.7 mV, 106.9 mV at tt and 96.8 mV at
ff_hot against 103 mV, code 3 on every process, and bench read_energy
1.992 pJ against 1.977 pJ. With a typical capacitor corner at ss_cold the
step was 61.4 ps, so most of the gain came from the worst-case capacitors
that the ss_cold corner pairs with the slow transistors, and a die with slow
transistors and typical capacitors gains about 2 mV. The load node also
lagged the starved node by 0.26 V at ss_cold against 0.11 V at tt when DLY
tripped, because the NMOS of the unit's switch conducts poorly at 1.08 V
and -40 C. The change was not kept, because it raised the read energy at
tt by 15 fJ of the 23 fJ left and its gain follows the capacitor corner
rather than the cell.

40 Starved stage copied from the cell
-------------------------------------

XSS's current falls 1.80 times from tt to ss_cold in a DC run, close to the
cell's 1.85, so the starved device itself tracks. Four or five copies of
the cell's read path (a 0.20 um pass gate over a 0.30 um pull-down, gates at
VDD) above the existing switch spread the steps by 20% to 40% (bench
delay_codes, schematic), because the first step came out short. Four
copies with the pull-down gated by the replica wordline, no separate
switch, MIM loads and a 0.15 um PMOS holding each unselected load at VDD
gave steps of 42.0 ps at tt and 67.9 ps at ss_cold, a ratio of 1.62, within
19.0% at every corner. Code 0 moved 10.7 ps later at tt. Bench trimmed gave
110.0 mV at tt and 106.5 mV at ss_cold with code 3, but bench read_energy
gave 2.002 pJ, over the specification's 2 pJ, so it was not kept.

41 Wider cell devices
---------------------

The cell's pass gates went from 0.20 um to 0.30 um and its pull-downs from
0.30 um to 0.45 um, with the replica wordline's 32 gates widened to match
and MIM trim loads of 2.40 um. The read current rose 37% (73.8 uA at tt,
40.2 uA at ss_cold) but the bitline slope only about 18%, read SNM at fs_hot
stayed at 164.9 mV and the write at 0.46 ns or less. Bench trimmed gave
118.2 mV at tt and 111.2 mV at ss_cold with code 3, and bench read_energy
2.058 pJ, because the wider cells pull the half-selected bitlines down to
0.46 V. It was not kept. Its purpose, a smaller spread of the cell current,
was not measured.

The three attempts were run before design note 35, with ngspice's steps of
up to 0.1 ns and the proof's first read flattering it, so their figures of
bench trimmed carry errors of up to about 10 mV. The runs of bench trimmed
for notes 40 and 41 that passed 1800 s were repeated in scratch copies of
the same decks without the time-out of design note 37. Bench delay_codes
and bench read_energy were not affected.

42 Step grid of one breakpoint every 10 ps
------------------------------------------

The clean-clone CI run of commit 9b74b6a took 117 min 31 s on 8 cores, so
on a slower machine it passes the two hours that CI allows. Bench trimmed
took 3223 s to 3417 s a corner and bench spread 3107 s to 3620 s a sample,
against about 25 and 20 minutes before the step grid of note 35.

The grid's PWL source put a breakpoint every 10 ps through each measured
read. At each breakpoint ngspice cuts its step to a tenth of the spacing
and drops to first order, so a source alone on a resistor took 717 steps
through one window of 1.6 ns, with a mean of 2.2 ps. A 15 GHz tone on 1 pF,
switched on by a window whose four corners are the only breakpoints it
adds, bounds the step through the capacitor's truncation error instead. The
same source took 236 steps through a window of 1.55 ns, with a mean of
6.6 ps and none over 10 ps.

On scratch copies of the CI run's trim search at tt, run side by side with
up to seven other simulations on 8 cores, the tone took 813 s of CPU against
1185 s for the breakpoints. Its sixteen differentials at SE were within 0.7 mV of those of the
breakpoints, and every read passed in both. The proof at tt took 2183 s
with the breakpoints. With the tone and longer steps outside the windows,
0.25 ns and 0.5 ns, it took 1689 s and 1501 s, and its worst read moved by
0.5 mV. Those longer steps were not kept, because steps of 0.5 ns once
flipped idle cells in bench hold (note 26), and the step of the near-trip
probe stopped the trim search at 0.5 ns until the probe was made
continuous.

Fix: the grid is the windowed tone, a pytest case runs it alone in ngspice
and holds its steps to 10 ps inside each window, bench spread runs its two
decks at once, and bench trimmed_dice leaves out the step sweep, which only
the nominal die's rows read.

The clean-clone CI run of commit 6725d40 then took 95 min 29 s and 702 min
of CPU, against 117 min 31 s and 734 min. Bench spread took 2202 s to 2526 s
a sample with its decks at once. The other benches gained little, because
with up to twelve simulations on eight cores each ran slower than in the
scratch runs, and bench trimmed took 2993 s to 3218 s a corner. The
nominal die's worst trimmed reads moved by 0.7 mV or less from the run of
commit 9b74b6a at four corners and by 2.3 mV at ff_hot (112.0 mV against
114.3 mV), and bench spread asked 128.5 mV at ss_cold against 128.3 mV.

43 Model read linear in SE time with one decision margin
--------------------------------------------------------

The real-number model reads a bitline differential that grows linearly
from an effective wordline start, and decides correctly when that
differential plus one fixed decision margin exceeds the offset against the
read. Scratch runs at tt of first cuts of bench model and bench
model_decision, neither yet in this tree, showed both parts wrong.

The whole macro with the extracted slice read 0.7, 21.5, 118.0 and 322.5 mV
at codes 0, 1, 3 and 7. A line through codes 0 and 7 gives 43 and 135 mV at
codes 1 and 3, because the wordline still rises at code 0, and the slope of
that line, 1.10 mV/ps, lies 36% under the 1.50 mV/ps of the cell current
over the measured bitline capacitance. With offsets from -66 to +60 mV
planted in the amplifier, the column added 23 to 26 mV during the decision
at code 0 and 39 to 44 mV at code 1, so no single margin gives the
transistors' pass or fail at both codes.

Fix: the model's cell current rises linearly with the wordline from its
effective start over a measured rise time, so the differential grows with
the square of the time at first, and the amplifier decides on the
differential a decision window after SE, so what the column adds follows
the bitline's slope in that window. A third parameter, the regeneration
time, lengthens the decision as its input falls. The bitline capacitance
that the model divides by is the differential one at the amplifier input,
which takes in the fall of the opposite line. Bench model and bench
model_decision, which fit these parameters, are not yet in this tree.


44 Model differential against the whole macro
---------------------------------------------

The project's row model_differential holds the model's differential at SE
within 5 mV of the transistors' at codes 1 and 3 and the trimmed code, each
polarity, at every corner. Three recorded attempts at tt, each a run of
``signoff sim signoff/jinsa.toml model --corner tt``, left it missed.

The table below gives each attempt's largest error and its cause.

=======  ==============================================  ========  ======================================
Attempt  Model read                                      Error     Run
=======  ==============================================  ========  ======================================
1        wordline ramp, capacitance from a 10 uA step,   41.0 mV   commit 33d2ec1
         delay from LAUNCH to DLY, mean DLY to SE
2        capacitance from a read of the array, each      31.6 mV   scratch run before commit b071706
         code's own SE driver delay
3        as 2, with the cell current falling linearly    20.6 mV   commit b071706
         with the differential
=======  ==============================================  ========  ======================================

In attempt 1 the differential at the amplifier input grew at 1.31 mV/ps in
the model and about 1.05 to 1.13 mV/ps in the macro, and the model's SE
step was 43.0 ps a code against the macro's 46.9 ps, because DLY's edge
slows with the trim load and the SE driver's delay grows from 96 ps at code
0 to 115 ps at code 7. In the read of the array the slope falls from
1.19 mV/ps at 50 mV to 1.10 mV/ps at 250 mV, and attempt 3 takes that as a
droop of 0.37 per volt.

After attempt 3 the model gives 17.5 mV and 113.6 mV at codes 1 and 3
against 22.1 mV and 126.3 mV, the mean of both polarities. The two
polarities themselves read 118.4 mV and 134.2 mV at code 3, so a nominal
die that reads both alike cannot come within 7.9 mV of both. A fourth
attempt would give each polarity its own capacitance from a read of
column 1. The row stays pending with its best figure, and the model's
access time, which its locked row judges, agrees within 13.4% at tt.

45 Model decision against planted offsets
-----------------------------------------

Bench model_decision at tt plants eight offsets from -65.7 mV to +59.8 mV
in copies of the extracted slice and reads codes 0 and 1 in both
polarities, 32 reads, of which the transistors passed 26. The model fitted
by the same bench decided 4 of them otherwise (run of
``signoff sim signoff/jinsa.toml model_decision --corner tt`` on commit
b071706).

The transistors pass code 0 against an offset of 25.8 mV and fail against
29.4 mV, and pass code 1 against 59.8 mV and fail against 65.7 mV. So the
column adds about 27 mV during the decision at code 0, where the
differential at SE is under 2 mV, and about 41 mV at code 1, where it is
about 21 mV. The model samples its own bitline a fixed decision window of
53 ps after SE, fitted in the margin deck with the wordline fully up, and
decides on 19.2 mV at code 0 and 68.7 mV at code 1, too little at the one
and too much at the other. A latch whose input is small takes longer to
decide and lets the column add for longer, so the window is not fixed.

Fix, not yet built: the margin deck runs a second time with SE early on
the wordline's rise, and the model's decision takes a fixed part and a part
that follows the bitline's slope at SE from those two block runs. The row
model_decision_disagreements stays pending with 4 reads.

46 Planted cell faults that the model row did not see
-----------------------------------------------------

The planted circuit fault had to move a figure of the model so that its
row model_trimmed_slow, the nominal die's trimmed read at ss_cold against
80 mV, fails. Three slips in the bitcell were run with bench model at
ss_cold (``signoff sim`` on a patched copy of commit b071706) and dropped.
The table below gives each and its trimmed read by the model, against
97.5 mV with no fault.

===========================================  ============  ==============
Slip                                         Cell current  Model's read
===========================================  ============  ==============
pull-down XPD1 at 0.15 um in place of 0.30   26.5 uA       99.6 mV
both pass gates at 0.15 um in place of 0.20  29.7 uA       111.2 mV
both pass gates at l=0.26u in place of 0.13  28.3 uA       91.3 mV
===========================================  ============  ==============

The cell current at ss_cold is 28.9 uA with no fault. It hardly moves with
these sizes, and the narrower pass gates even raise it, as the cell's own
comment on leakage hints. The fit of the wordline's start to the
whole-macro reads also carries part of any change into the model. The kept
fault types the bitline wire estimate as 2 fF/um in place of 0.2 fF/um,
80 fF in place of 8 fF on each bitline, and the CI run of commit 51023eb
caught it at 30.3 mV.

47 Read energy over 2 pJ on reads that move every bit
-----------------------------------------------------

Bench read_energy measured one read, address 9 after address 6, in which
four of the six address bits and two DOUT bits fell and none rose, and gave
1.98 pJ at tt. Its sequence now reads word 22 (0101) and word 41 (1010) in
turn and then word 0 (0000) and word 63 (1111) in turn, so that every
address and data bit moves and the reads of word 63 raise every DOUT bit,
and every read is measured. With the circuit as it was, the eight reads
took 1.94 pJ to 2.22 pJ, a mean of 2.12 pJ, and the worst was address 63
after address 0 (``signoff sim`` of bench read_energy at tt on commit
519f4f1, extracted slice).

The net-by-net account of that read, taken as in ``make account``, gave
0.97 pJ to the control block, 0.94 pJ to the slices, 0.19 pJ to the delay
line and 0.12 pJ to the row decoder. Against address 0 after address 41,
the read spent 70 fJ more on the selected YSELB, 50 fJ on the four row
address lines, 37 fJ on the column flops, and in each slice 33 fJ on DOUT
and 17 fJ on the output latch. Scratch runs of the same read with groups of
extracted capacitors removed showed that the wiring of the amplifier's
completion delay, three inverters from SE in the bottom rows of the slice
with their coupling to SE, took about 0.13 pJ a read.

Fix, with what each part saved on the worst read in scratch runs at tt:

1. The completion delay is one inverter from SE whose long NMOS
   (0.15 um by 0.50 um) sets the delay, so the slice carries one switched
   net in place of three (about 80 fJ).
2. In the control block, the held latch is built on the flops' clock phases
   in place of a kit latch that buffered its own gate, the flops'
   transmission gates are 0.2 um, YSELB and WSEL come from single-strength
   gates, CLOCK from a buf_1, and the PMOS that only hold LAUNCH_B, WLEN_B
   and PRE_N high are 0.5 um (about 85 fJ).
3. The delay line's starved NMOS takes its gate from SE_B, so once SE has
   fired the starved node and the trim units stop near DLY's trip point
   instead of falling to VSS (about 21 fJ).
4. The DOUT driver is half as wide, which its 20 fF load allows.
5. In the row decoder, the predecoders' input devices are 0.4 um and
   0.3 um in place of 0.6 um and 0.45 um, and the NAND3's address inputs
   0.6 um in place of 0.9 um, with the delay line's replica NAND3 matched,
   because every row address line and two predecode lines move in the
   worst read (14 fJ and 8 fJ).
6. The two bottom rows of the slice were reordered, and the slice's wiring
   keeps the risers of switched nets two tracks from those of IN and INB,
   because SE beside INB split the two polarities at code 0 by about
   20 mV.

The worst read then took 1.989 pJ and the mean 1.898 pJ (``signoff sim`` of
bench read_energy at tt on the scratch tree, extracted slice). At the
crossings of ``make crossings`` the trim steps then spread by 20.8% at ss,
1.08 V and -40 C with the best-case passives, where they had stayed under
20%, and by 20.8% against 20.6% at ff, 1.32 V and 125 C with the
worst-case passives (commit ab6a71b). Both stay in signoff/pending.

Five more parts were tried and not kept. The first form of part 1 took
DONEB from a NOR of the output latch's set and reset inputs, so that the
bypass of the latch resistance waited for the decision. It read 1.99 pJ,
but the latch resistance then acted through the slow decisions near the
trip point, and the offset sigma of the extracted slice over 200 mismatch
samples rose from 8.89 mV to 10.44 mV (bench sa_offset at tt,
``--samples 200``, on commit 519f4f1 and on the scratch tree). On the
schematic the two forms gave the same sigma, 8.25 mV and 8.34 mV over 80
samples, because there the chain fired at 100 ps. A replica wordline of
half the devices and half the load saved 30 fJ, but its rise at ss_cold
shortened the delay line's first step and spread the steps by 21.1%
against 20% (bench delay_codes), and no wire load or driver width tried
brought it back under 20%. Stopping the starved stage from a chain of
inverters on DLY saved 9 fJ but slowed the last part of DLY's rise and
moved SE about 6 ps later. Smaller clock phase drivers saved 10 fJ and
moved the differential at SE by 8 mV. Removing the amplifier's input
precharge devices, since the selected column's own precharge restores IN
and INB, saved 20 fJ, but the reordered wiring then gave IN 2.25 fF of
coupling to WDB that INB did not have, so they were kept.

The waveforms of the worst read in that run show what the fix left alone.
After SE the selected column's two bitlines both fall by about 0.4 V, as
the input pair's channels form from the bitline charge, and each of the
twelve half-selected columns loses about 0.75 V on one side before the
wordline closes. The precharge restores both in every read.

48 CI over two hours
--------------------

The clean-clone CI run of commit 519f4f1 did not finish within CI's two
hours, where the runs of commits 6725d40 and 51023eb had taken about 96
minutes. The sign-off run starts the benches of the locked rows first, and
the design's own long benches only as cores come free, so bench
trimmed_dice started late and then ran its trim search and its 71-cycle
checkerboard one after the other, about 90 whole-macro cycles on one
thread, while the run's end waited on it. Bench spread also ran a second
deck beside each sample, for a figure that no row reads.

Fix:

1. Bench spread runs its deck with mismatch on the starved device alone
   only as bench spread_starved, which no row names, so the sign-off run
   leaves it out.
2. Bench trimmed runs its trim search beside its step sweep, and the
   checkerboard as two halves beside each other. The inverse half starts
   with the first half's words in its cells, so each of its writes still
   flips its cells, and its warm read leaves DOUT where the first half's
   last read does. The longest chain of bench trimmed_dice falls from 90
   cycles to 58, and that of bench trimmed from 99 to 58, for three more
   cycles of CPU in each.

Bench trimmed at tt gave the same figures with the two halves as with one
deck, to the last printed digit, with one more read, the inverse half's
warm read (``signoff sim`` of bench trimmed at tt on the scratch tree,
against the clean-clone CI run of commit fca27be).

49 CI over two hours again
--------------------------

The clean-clone CI run of commit 3c6db41 did not finish within CI's two
hours. Splitting the long benches into decks that run beside each other
(design note 48) shortened their chains but left the CPU of the whole run
as it was, and on eight cores the run is bound by its CPU. Three costs were
found in runs of single benches at tt with ngspice's own counts.

1. Every whole-macro deck held both sides of every cell with .ic, about 550
   nodes. At the operating point ngspice scans every node of the matrix once
   for each .ic node at every iteration, so the operating point of bench
   read_energy took 72 s against 13 s without any .ic.
2. Bench spread ran its eight dice in one deck. Each die's edges cut the
   steps of all eight, so the deck took 2694 s of CPU a sample, against
   711 s for the same eight dice in four decks of two.
3. Bench trimmed read the worst columns at codes 0, 5 and 7 at each corner
   in a deck of its own, nine cycles with six windows of the step grid,
   while bench model read codes 0, 1, 3 and 7 at the same corner.

Fix:

1. Each cell's Q alone is held, and the cell's own inverter sets QB. Bench
   read_energy gave the same figures to the last printed digit in 368 s of
   CPU against 434 s.
2. Bench spread runs four decks of two dice one after another, each from
   seed 100 s + k for sample s and deck k, so that no two decks draw the
   same dice.
3. Bench model reads code 5 after its other reads, so the reads that its
   fit uses come as before, and gives the row top_code_differential and the
   trim step. Bench trimmed no longer has a step sweep. In the clean-clone
   CI run of commit 44da347 that single code-5 read, right after the read
   at code 7, gave 259.6 mV at tt and 254.8 mV at ff_hot, over the row's
   250 mV, against 229.3 mV and 221.0 mV from the step sweep, whose code-5
   reads followed code 0. A die keeps one code, so bench model now reads
   code 5 twice and the row takes the second read, which gave 231.3 mV at
   tt and 181.1 mV to 225.4 mV at the other corners, 19 mV to 29 mV under
   the first in slices 1 and 3 (``signoff sim`` of bench model at each
   corner on the scratch tree).
4. Bench model runs four decks at a time, so that the planted bitline fault,
   which reruns it alone after the rows, ends sooner, and the rows of the
   longest benches come first among the project's rows, because the
   sign-off run starts each bench at the first row that names it.
5. The trim search times only its reads at codes 0 and 1 with the step
   grid, where it decides. Its sixteen windows had cost about as much as
   eight cycles of the whole macro. At tt codes 0 and 1 read as before, and
   codes 2 to 7 read 13 mV to 19 mV lower, 52.6 mV at code 2 in the worse
   polarity, with the same passes and code 3 (``signoff sim`` of bench
   trimmed at tt on the scratch tree).

The clean-clone CI run of commit 44da347, which held fixes 1 to 4 with a
single read at code 5, took 2 h 2 min 44 s on this machine with 861 min of
CPU, against 2 h 44 min and 915 min for commit fca27be, which shared its
cores with scratch runs for part of its time. The rows took 6696 s, and
bench trimmed_dice, which the sign-off run could start only at 67 minutes,
ran alone for their last ten minutes. The run is bound by its CPU, and
beside more simulations than cores bench model counted up to 20% more CPU
seconds than alone. At this machine's speed the whole run stays close to
CI's two hours, with fix 5 and the second read at code 5 not yet run as a
whole.

50 Amplifier offset close to its limit
--------------------------------------

The row sa_offset_sigma judges 40 mismatch samples, whose sigma scatters by
about a tenth from one draw to the next. Over 200 samples of bench sa_offset
at tt on the extracted slice (``make offset`` on commit 1e9219c) the sigma
is 9.49 mV, within the specification's 10 mV, but the five runs of 40 read
9.57, 10.71, 8.28, 9.32 and 9.21 mV, so the locked row passes or fails by
its draw. The same bench with the slice placed first in the deck draws other
dice from each seed, and gave 9.69 mV over 200 and 7.74 to 11.24 mV for the
runs of 40, so the order of the deck does not move the sigma beyond that
scatter.

Cause: the table below gives the sigma over seeds 1 to 40 with the kit's
mismatch on one group of devices at a time and off on every other
(``mm_ok=0``), on the schematic slice at tt (``signoff sim`` with
``--schematic`` on scratch copies of commit 1e9219c). The latch NMOS pair
gives about three quarters of the variance. Its mismatch is divided only by
the gain with which the input pair integrates the differential on DA and DB
before the latch pair conducts.

=============================================  ===========
Devices with mismatch                          Sigma (mV)
=============================================  ===========
Latch NMOS pair                                7.10
Input pair                                     3.26
PMOS pull-ups                                  1.67
Completion and reset bypass of PG and PGB      1.04
Resets of the outputs, DA and DB               0.81
Series NMOS gated by the bitlines              0.17
Every device outside the amplifier             1.52
=============================================  ===========

The table below gives the sizings that were tried, each over seeds 1 to 40
of bench sa_offset on the schematic slice at tt, with the worst rail error
of bench sa_decision at ff_hot and at fs_hot and the charge that bench
sa_decision's supply delivers in a read at tt, amplifier and SE buffer
together, as energy, from ``signoff sim`` of both benches with
``--schematic`` on scratch copies of commit 1e9219c with the sizes changed
and an energy measure added to bench sa_decision. Every sizing not named in
a row is that of the first row, with a latch NMOS pair of 3 um by 0.26 um
and a tail of 3 um. A change that worsens a missed row, such as
sa_full_levels or the model's trim yield, by more than a tenth is not kept.

==========================================  =======  =========  =========  ==========
Amplifier                                   Sigma    Rail at    Rail at    Energy at
                                            (mV)     ff_hot     fs_hot     tt (fJ)
                                                     (%)        (%)
==========================================  =======  =========  =========  ==========
As built, input pair 8 um by 0.2 um         9.59     19.5       56.2       203.3
Latch 4.5 um by 0.26 um                     8.72     27.7       58.7       213.7
Latch 6 um by 0.26 um                       8.33     35.3       61.0       224.3
Input pair 8 um by 0.15 um                  9.15     14.3       55.1       193.5
Input pair 8 um by 0.13 um                  8.86     12.2       54.4       189.7
Input pair 10 um by 0.13 um                 8.35     13.2       55.1       199.4
Input pair 12 um by 0.13 um                 not run  14.7       55.9       209.4
==========================================  =======  =========  =========  ==========

Latch NMOS of 3 um by 0.15 um, 0.2 um and 0.4 um gave 12.41 mV, 10.21 mV and
10.46 mV, and tails of 2 um, 4.5 um and 6 um gave 10.05 mV, 10.37 mV and
10.65 mV, all worse than 9.59 mV. A wider latch pair lowers the sigma but
slows the full levels at ff_hot by over a tenth and costs 10 fJ to 21 fJ an
amplifier, four times in a read. The input pair of 8 um by 0.15 um beside a
latch of 4.5 um gave 8.38 mV for no more energy, but 22.1% at ff_hot.

The input pair of 10 um by 0.13 um, a W/L of 77 that runs nearer weak
inversion at the tail's current, was drawn and run whole. With its drains
outside its gates, as the built pair is drawn, the slice gave 8.25 mV over
200 samples but its worst read of bench read_energy took 1.996 pJ at tt
against 1.989 pJ. With its drains between its gates it gave 8.72 mV over 200
samples, no run of 40 over 9.53 mV, and a worst read of 1.988 pJ (``make
offset`` and ``signoff sim`` of bench read_energy at tt on scratch trees of
both drawings). In the clean-clone CI run of that form, commit 8221ffb,
every row held where it holds now, and sa_full_levels fell to 13.2% at
ff_hot and 55.1% at fs_hot. The nominal die's worst trimmed read at ss_cold
fell from 92.2 mV to 90.2 mV, with 10.5 fF on each input of the wider pair
while SE is low against 9.4 fF (AC analysis of the schematic amplifier at
tt). The model's trim yield at ss_cold fell from 82.5% to 73%. The model
draws its dice with the offset sigma of bench model's twenty slices, 6.4 mV
to 7.2 mV at the trim condition against 9.8 mV to 10.4 mV before (datasheet,
section 12.2), and with it every die took code 3 at ss where 48 of 200 had
taken code 4, and 27% of the dice read under 80 mV at ss_cold against 17.5%.
That worsens a missed row by more than a tenth, so the form was not kept,
and the amplifier stays as built.
