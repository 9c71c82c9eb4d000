.. ==============================================================================
.. datasheet.rst : JINSA 64 x 4 SRAM macro on IHP SG13G2
.. ==============================================================================

JINSA datasheet
===============

JINSA is a 64-word by 4-bit single-port SRAM macro on IHP SG13G2 with one
supply of 1.08 V to 1.32 V. It holds the top four bits of the 64-point
cos^4 windows of a cognitive-radio receiver's window DAC, and is read at
38.4 MHz from -40 C to 125 C with one sense-enable delay code set at wafer
test. The slice of precharge, column mux, write driver, sense amplifier and
output latch is drawn, and every bench simulates it from its extraction,
with the rest of the macro as schematic. Unless a table says otherwise,
every figure comes from the run of ``.ci/run`` on a clean clone of this
tree (``signoff run`` on signoff/jinsa.toml and signoff/slice.toml), in
ngspice, and names the bench that made it.

1 Ports
-------

The macro has the ports below.

============  =========  ======================================================
Port          Direction  Function
============  =========  ======================================================
CLK           input      clock, 38.4 MHz nominal, duty cycle 40% to 60%
EN            input      1 starts an access on the next rising edge of CLK
WE            input      1 writes, 0 reads
ADDR[5:0]     input      ADDR[5:2] selects the row, ADDR[1:0] the column
DIN[3:0]      input      write data, bit b goes to slice b
DOUT[3:0]     output     read data, held until the next read
TRIM[2:0]     input      sense-enable delay code, static, 0 fastest, 7 slowest
VDD, VSS      supply     1.08 V to 1.32 V
============  =========  ======================================================

Inputs must be stable 1.0 ns before the rising edge of CLK. The input flops
sample on a clock phase that two inverters make from the pin, about 170 ps
after CLK at tt. A kit flop clocked by the same edge changes its output
later than that, so a counter on the same clock drives the inputs directly
(bench hold at the five corners).

2 Operation
-----------

While CLK is low the bitlines are precharged, every wordline is low, and the
sense amplifiers and the SE latch are reset. A rising edge with EN high
registers the inputs and raises PRE_N. The control block then raises LAUNCH,
which starts the delay line's replica wordline one predecode allowance
ahead of WLEN, so the SE path's fixed delay runs while the address is
decoded. WLEN follows and opens the selected wordline. The control block
also decodes the column, so YSELB joins the selected column of every slice
to its sense amplifier in every cycle. In a read the delay line raises DLY
after the time that TRIM sets, DLY sets the SE latch, which fires the four
sense amplifiers, and DLY closes the wordline through WLEN at about the same
time. The selected column stays joined to the amplifier through its
decision. The output latch holds the decision until the next read. In a
write WSEL joins the selected column to the write driver, the wordline
stays open until CLK falls, and the driver pulls one bitline low. PRE_N
falls only after the wordline is low.

3 Timing
--------

The table below gives the clock-to-data access time, from CLK at 50% to DOUT
at 50%, for reads of 0 and 1 after the opposite value. The code-3 figures
come from the proof reads of bench trimmed, and the code-7 figures from
bench access_time at ss_cold and 1.08 V. The specification's limit is 5 ns.

=========  ======================  ==================================
Corner     Access at code 3 (ns)   Access at code 7 (ns)
=========  ======================  ==================================
tt         1.86
ss_cold    3.10                    3.31 at -40 C, 3.26 at 125 C
ff_hot     1.31
sf_cold    2.38
fs_hot     2.40
=========  ======================  ==================================

The access time at code 7 was 2.87 ns in the first cut, whose slice was
schematic, and 3.41 ns on the first drawn slice.

4 Trim
------

4.1 Delay line
^^^^^^^^^^^^^^

The delay line's first stage copies a wordline driver and its load and is
launched with the rows' own kind of gate. One current-starved stage
follows, whose NMOS has its gate at VDD so that its current tracks the
cell's, and TRIM switches binary-weighted MOS capacitors onto the starved
node. The table below gives the delay from the replica wordline at 50% to
DLY at 50% (bench delay_codes, schematic).

=========  ======  ======  ======  ==============  ==========
Corner     Code 0  Code 3  Code 7  Mean step (ps)  Step spread
=========  ======  ======  ======  ==============  ==========
tt         140     264     436     42.4            11.9%
ss_cold    258     432     679     60.2            18.4%
ff_hot     85      177     289     29.1            17.6%
sf_cold    202     369     610     58.3            17.9%
fs_hot     169     322     530     51.5            8.3%
=========  ======  ======  ======  ==============  ==========

4.2 Trim search
^^^^^^^^^^^^^^^

The trim reads the worst column of each slice, where the read cell holds the
opposite of its fifteen neighbours, in both polarities at all eight codes,
at 27 C and 1.2 V. It sets three codes above the fastest code from which
every slower code passes, and rejects a die when no code passes, when that
code plus three exceeds 5, or when a slower code fails after a faster one
passed. Codes 6 and 7 are never set, because they read over the 250 mV that
the differential at SE may reach. A read of column 2 comes first, so that
no measured read is the first access after the start (design note 35), and
the timing of each measured read is simulated with steps of at most 10 ps.
The table below gives the differential at the amplifier inputs when SE
crosses VDD/2, the lower of the two polarities and the worst of the four
slices, in mV, from the trim search of bench trimmed on each corner's
process in the clean-clone CI run of commit 9b74b6a.

=======  =====  =====  =====  =====  =====  =====  =====  =====
Process  0      1      2      3      4      5      6      7
=======  =====  =====  =====  =====  =====  =====  =====  =====
tt       -0.2   19.7   61.3   111.3  161.9  212.0  260.3  305.3
ss       -0.4   18.3   56.8   103.5  150.6  198.1  243.8  286.8
ff       0.1    22.4   68.1   120.8  172.7  223.7  271.8  316.7
sf       -0.5   21.8   65.5   114.9  164.1  212.3  258.8  302.8
fs       0.3    19.8   60.5   111.6  163.2  215.3  264.4  309.2
=======  =====  =====  =====  =====  =====  =====  =====  =====

Every code passed on every process without mismatch, so each trim set code
3. The higher polarity at code 0 is the figure of the project row
sense_code0, which stays within its 0 mV to 15 mV on every process. With
the long steps of earlier runs this table read about 10 mV lower at code 3
(98.8 mV at tt), and the proof's first read about 8 mV higher than the
search on the same column. On the redrawn slice, PRE_N first ran beside one
bitline of a column and put about 35 mV of offset into that column's reads
before its riser was moved clear of the bitlines (design note 32). A later
drawing loaded one amplifier output more than the other and made every
process fail code 0 in its reads of 0 until the outputs were balanced
(design note 34).

4.3 Proof at the corners
^^^^^^^^^^^^^^^^^^^^^^^^

The trimmed code is proven at each corner's own supply and temperature.
Each polarity of the worst columns is read twice after a read of column 2,
and the checkerboard is then written and read back. The same bench reads
the worst columns at codes 0, 5 and 7 at the corner, and the table gives
the smallest step over the four slices and both polarities, and the largest
read at code 5, the slowest code that the trim sets, from the clean-clone
CI run of commit 9b74b6a. The specification's
row bitline_differential asks for at least 80 mV at SE, and the project's
rows bitline_differential_high and top_code_differential for at most
250 mV.

=========  ====  ======  ==============  =========  ===========  =============  =============
Corner     Code  Errors  At SE (mV)      Step (mV)  Code 5 (mV)  SE to WL (ps)  Lowest BL (V)
=========  ====  ======  ==============  =========  ===========  =============  =============
tt         3     0       110.5 to 121.8  43.4       229.2        173            0.52
ss_cold    3     0       87.2 to 94.7    34.1       177.0        280            0.53
ff_hot     3     0       114.3 to 130.5  42.8       227.3        126            0.53
sf_cold    3     0       104.7 to 114.1  38.6       205.5        224            0.50
fs_hot     3     0       98.9 to 109.4   38.3       204.4        219            0.45
=========  ====  ======  ==============  =========  ===========  =============  =============

4.4 Mismatch dice
^^^^^^^^^^^^^^^^^

Bench trimmed_dice runs the same trim and proof, without the step sweep,
on two mismatch samples with fixed seeds, each die trimmed at 27 C and 1.2 V on the ss process on
its own reads and proven at ss_cold. The table below gives each die's trim
and proof in the clean-clone CI run of commit 9b74b6a.

======  ====  ======  ======  ==============  ==============
Die     Code  Code 0  Errors  Code 0 (mV)     At SE (mV)
======  ====  ======  ======  ==============  ==============
seed 1  3     yes     0       -1.1 to 1.4     78.3 to 104.1
seed 2  3     yes     0       -1.1 to 1.2     67.0 to 93.9
======  ====  ======  ======  ==============  ==============

Both dice passed code 0 and kept code 3, and both read without error, but
their worst reads at ss_cold fell to 78.3 mV and 67.0 mV, 8.9 mV and
20.2 mV under the nominal die's 87.2 mV, so neither keeps row 4's 80 mV.
Two dice cannot show the 0.135% point that row 4 needs, so no row gates
their differential, and section 4.5 gives the spread that it must cover.

4.5 Spread and margin
^^^^^^^^^^^^^^^^^^^^^

Bench spread measures the spread of the read path on the extracted slice at
code 3. One deck holds eight dice, each with its own control block, delay
line, row decoder, extracted slice and four columns of sixteen cells, all
with the kit's mismatch and driven from common sources through kit buffers.
Each die reads address 1, 0 and 1 after an idle cycle, and the last two
reads are measured with ngspice held to 10 ps steps through their timing,
as in bench trimmed. The common term is the sigma of the delay from the
wordline to SE over the dice times the slope of the differential at SE. The
read-by-read term is the sigma of the read current of forty more cells over
its mean, times the mean differential. A die's worst read is its common
shift plus the lowest of eight reads, and the bench solves for the nominal
differential at which that read falls under 80 mV with a probability of
0.135%. The sign-off run takes two mismatch samples at tt and at ss_cold.
Bench spread_starved runs a second deck beside the first, with mismatch on
the starved device XSS alone, for that device's share of the timing
variance. No row reads it, so the sign-off run leaves it out, and its
figures below come from the run of commit 9b74b6a, when bench spread still
ran both decks.

The table below gives each sample in the clean-clone CI run of commit
9b74b6a. Its columns are the sigma of the wordline-to-SE delay, the slope
of the differential at SE, the common sigma, the cell-current sigma, the
read-by-read sigma, the share of XSS in the timing variance, the mean of
the sixteen measured reads and the nominal differential that a die needs.

=======  ======  =========  =======  ======  ======  ======  =====  ======  ======
Corner   Sample  SE sigma   Slope    Common  Cell    Read    XSS    Mean    Need
                 (ps)       (mV/ps)  (mV)    (%)     (mV)    (%)    (mV)    (mV)
=======  ======  =========  =======  ======  ======  ======  =====  ======  ======
tt       1       7.6        1.23     9.3     5.1     6.0     102    116.4   119.2
tt       2       7.2        1.23     8.9     4.0     4.9     81     123.0   114.5
ss_cold  1       14.1       0.66     9.3     7.7     7.1     140    92.2    128.3
ss_cold  2       14.8       0.65     9.7     5.7     5.6     104    98.1    122.0
=======  ======  =========  =======  ======  ======  ======  =====  ======  ======

The timing sigma doubles from tt to ss_cold while the slope halves, so the
common term stays near 9.5 mV at both. The cell-current sigma grows from
4.0% to 5.1% at tt to 5.7% to 7.7% at ss_cold, where the cells draw
28.7 uA against 53.2 uA. The share of XSS is the ratio of two variances of
eight dice each, whose 90% range spans a factor of about 3.8 either way, so
it says only that XSS carries most of the common term. The two runs draw
different mismatch for the same device, because switching the other 291
devices off moves the kit's random draws, so their per-die delays do not
correlate and cannot split the term further. Every read of the 64 was
correct, and the lowest were 71.9 mV and 70.7 mV at ss_cold.

The nominal differential that the spread asks for is 119.2 mV at tt and
128.3 mV at ss_cold, the larger sample of each. The table below sets it
beside the nominal die's worst trimmed read of section 4.3 at every corner,
with the spread of tt for tt and ff_hot and that of ss_cold for the
three corners at 1.08 V, and gives the share of dice whose worst read falls
under 80 mV. The share takes the mean common and cell sigmas of the two
samples, and every read of a die at the nominal die's worst read.

=========  =========  =========  ============  ====================
Corner     Spread of  Need (mV)  Nominal (mV)  Dice under 80 mV (%)
=========  =========  =========  ============  ====================
tt         tt         119.2      110.5         0.78
ff_hot     tt         119.2      114.3         0.28
ss_cold    ss_cold    128.3      87.2          54
sf_cold    ss_cold    128.3      104.7         7.9
fs_hot     ss_cold    128.3      98.9          18
=========  =========  =========  ============  ====================

Row 4 over mismatch is therefore not met. At ss_cold about half of all dice
read a worst column under 80 mV, although every read of the spread bench
and of the dice was still correct. The project rows die_margin_tt to
die_margin_fs_hot hold the nominal die's worst trimmed read to 120 mV at
tt and ff_hot and to 131 mV at the three corners at 1.08 V. The 131 mV
came from runs of the same bench by hand with ngspice's long steps, which
asked for 130.2 mV at ss_cold, and is kept as the stricter figure. Every
one of the five rows is missed and stands in signoff/pending.

The two dice of section 4.4 compare with this spread as follows. Taking the
mean sigmas at ss_cold, a die's worst read lies on average 8.3 mV under the
nominal die's worst read, with a sigma of 10.1 mV. The dice lost 8.9 mV and
20.2 mV, 0.06 and 1.17 sigma beyond that mean, so they agree with the
spread.

Three recorded attempts to raise the differential at ss_cold without
raising the read energy at tt are in design notes 39 to 41. Linear trim
loads raised the read energy at tt to 1.992 pJ, 15 fJ of the 23 fJ left,
for a gain that follows the capacitor corner rather than the cell. A
starved stage copied from the cell's read path and wider cell devices took
it over 2 pJ, to 2.002 pJ and 2.058 pJ. None was kept. The best figure at
ss_cold, 111.2 mV with the wider cells, came from runs with ngspice's long
steps and is still under the 128.3 mV that the spread asks for. A guard of
four codes would cost 40 fJ to 45 fJ, which the read energy of 1.98 pJ
cannot take.

5 Sense amplifier
-----------------

The amplifier is a latch whose NMOS pair is cross-coupled directly and whose
PMOS gates reach the opposite output through series NMOS gated by the
bitlines. The selected column stays joined to its inputs through the
decision. Its outputs and gate nodes are held at VDD while SE is low, and a
PMOS across each series NMOS completes the latch about 100 ps after SE. The
table below gives the block runs of bench sa_decision, where each decision
follows the opposite one with 10, 80 and 250 mV on the inputs (schematic
amplifier alone).

=========  ===============  ===================  ==========================
Corner     Wrong decisions  Worst rail error at  Slowest time to full
                            250 ps (%)           levels (ps)
=========  ===============  ===================  ==========================
tt         0                46.9                 338
ss_cold    0                51.6                 599
ff_hot     0                19.6                 261
sf_cold    0                52.9                 466
fs_hot     0                56.6                 446
=========  ===============  ===================  ==========================

The project's row sa_full_levels asks for 10% and is not met, and three
attempts are recorded in design note 12. The benefit of the latch
resistance is measured by bench sa_offset_reference, which runs the same
extracted slice with the gates of the two series NMOS moved to VDD, on the
same 40 seeds as bench sa_offset. The table below gives both.

=============================================  ==============  ==============
Amplifier                                      Sigma, 40       Largest paired
                                               samples (mV)    difference (mV)
=============================================  ==============  ==============
As built, series NMOS gated by the bitlines    8.41
Series NMOS gates at VDD                       8.58            4.04
=============================================  ==============  ==============

The sigmas come from bench sa_offset and bench sa_offset_reference on this
tree, and the paired difference is the largest difference between the two
offsets of one seed. The 40 samples of bench sa_offset have a mean of
4.28 mV, held by the project's row sa_offset_mean to 5 mV, because a
difference in the wiring of the two outputs shifts every die alike (design
note 34). In this form the latch resistance brings no measurable benefit,
0.17 mV on 8.58 mV, because the series NMOS conduct only after the
decision (design note 10). A form that
holds the gate nodes a threshold below VDD was tried and gave 9.76 mV against
9.43 mV for its own comparison on the schematic, so it was not kept (design
note 11).

6 Bitcell
---------

The cell has a 0.3 um pull-down, a 0.15 um pull-up and a 0.2 um pass gate,
all at 0.13 um. The table below gives its figures (benches read_snm and
cell_write, schematic).

=========  ============  ===========  ==================
Corner     Read SNM      Write (ns)   Read current (uA)
           (mV)
=========  ============  ===========  ==================
tt         235           0.25         53.7
ss_cold    244           0.46         29.0
ff_hot     187           0.17         74.1
sf_cold    259           0.40         33.3
fs_hot     164           0.28         40.1
=========  ============  ===========  ==================

7 Power
-------

The table below gives each block's mean current over one read cycle at tt
at code 3, for a read whose address and data both change (bench
read_energy), and in standby at ff_hot with CLK stopped low and EN low
(bench standby). The array's read current is drawn through the bitlines, so
it appears in the slices' column.

============  =====================  ============================
Block         Read at tt (uA)        Standby at ff_hot (nA)
============  =====================  ============================
jinsa_ctrl    29.3                   1108
jinsa_delay   6.1                    209
jinsa_rowdec  2.7                    539
jinsa_array   0.0                    1271
jinsa_slice   25.3                   1093
total         63.3, 1.98 pJ          4220
============  =====================  ============================

The read energy of 1.98 pJ meets the specification's 2 pJ, and the standby
current of 4.22 uA misses the stretch limit of 0.5 uA. The read took
3.04 pJ on the first drawn slice. Flops on shared clock phases in place of
the kit flops, the column selects decoded in the control block, the row
closed from DLY, an SE driver sized for the redrawn slice and the slice's
rows faced and joined to shorten its wiring brought it down (design notes
27 to 31, 33 and 34). The same read from cells given no initial state
takes 1.92 pJ (bench read_energy_free), which meets the 2 pJ of the stretch
row read_energy_free_state.

The table below gives the account of ``make account`` (jinsa/account.py)
for the same read. It reruns the deck with every net of the five blocks
saved, gives each net the wire capacitance of the netlist and the gate and
junction capacitance of its devices, from a characterisation of the kit's
models at tt, and sums VDD C dV over each net's rises in the cycle. The
measured figure is VDD times the charge of the block's supply.

============  =============  ===============  ===============
Block         Measured (fJ)  C V squared      Left over (fJ)
                             account (fJ)
============  =============  ===============  ===============
jinsa_ctrl    915            953              -39
jinsa_delay   190            171              20
jinsa_rowdec  83             107              -24
jinsa_array   0              5                -5
jinsa_slice   789            1346             -557
============  =============  ===============  ===============

The control block and the delay line are explained to within 5% and 11%,
so no crowbar path was found in them. The largest nets of the control block
are SE, WLEN, the selected YSELB and PRE_N, and its two clock phases take
about 0.1 pJ together. The account of the slices, the row decoder and the
array is larger than the measured charge, because charge that moves between
two nets without passing a supply, as in the equalizers, the amplifier's
drains and the cells' read disturbance, counts on both nets. So the slices'
account cannot show a crowbar current, and none is claimed for them. The
largest nets of a slice are the amplifier output that falls, its input node
with the selected bitline, and the input pair's drains.

8 Layout and area
-----------------

The slice is drawn by layout/jinsa_slice.py at an assumed bitcell pitch of
2.70 um, so it is 10.80 um wide and 52.84 um tall, 571 um2. Its devices sit
in rows of one polarity. Each row has a Metal2 channel for its gates on one
side and one for its sources and drains on the other, reached by vertical
Metal1, and most neighbouring rows share the channel between them, so that
a net of both rows takes one track. Nets that join channels run on vertical
Metal3 and Metal4. The bitlines enter at the top on Metal3, and the
controls that serve all four slices run across the full width, so slices
abut. The bitlines meet the precharge drains and the read mux gates YSELB
and PRE_N in one channel, and the drains of both muxes in the next, and the
input pair's gates share the gate channel of the write mux. The sense
amplifier's rows are mirrored about the slice's
centre line, with shorted dummies at the ends of the input-pair and latch
rows. Each net of the amplifier and its mirror image take the same lane of
a channel where both fit, and no other riser runs beside the risers of the
outputs OUT and OUTB, because about 1 fF more on one output moves the
amplifier's offset by about 20 mV (design note 34). Configuration slice
finds no DRC error in the kit's KLayout deck, an LVS match of 76 devices in
Magic and Netgen, and a write within 0.23 ns at ss_cold on the extracted
slice, timed from WSEL at the slice (bench slice_write, limit 0.5 ns). The
extraction carries 150 fF of wiring, against 180 fF before the rows were
faced and joined (design note 33).

.. figure:: slice_layout.png

   The drawn slice, bitlines at the top (generated by layout/jinsa_slice.py
   --png).

The table below estimates the macro's area from the drawn slice and rough
densities for the parts that are not drawn.

==============  ==================================================  ===========
Part            Basis                                               Area (um2)
==============  ==================================================  ===========
4 slices        drawn, 43.2 um by 52.8 um                           2280
16 x 16 cells   a logic-rule cell of 2.7 um by 1.8 um               1240
row decoder     about 160 transistors at 1.5 um2 each, 60% used     400
control         13 flops of 20 devices, 14 kit gates, 40 devices    1000
delay line      about 50 devices and 7 trim capacitors              250
total           with 10% to 15% for rails and edges                 about 5800
==============  ==================================================  ===========

A layout with local Metal1 wiring in place of channels would make the slice
two to three times denser.

9 Extracted and schematic slice
-------------------------------

The rows that the specification judges on the extracted slice were also
run on this tree with the slice as schematic (``signoff sim
signoff/jinsa.toml BENCH --schematic``), without its wire loads. The table
below gives both. The differential is that of the code-3 reads in the trim
search of bench trimmed at tt, the worst of four slices and both
polarities, which is the same read in both runs.

=======================  ==========  ===================  ===================
Row                      Corner      Schematic slice      Extracted slice
=======================  ==========  ===================  ===================
access_time              ss_cold     2.64 ns              3.31 ns
bitline_differential     tt          116 to 125 mV        99 to 112 mV
sa_offset_sigma          tt          8.75 mV              8.41 mV
=======================  ==========  ===================  ===================

Both differentials come from the tree before design note 35, whose steps of
up to 0.1 ns read the code-3 differential about 10 mV low, and were not
run again with the step grid.

10 Crossings
------------

Each block's shortest bench was run once with ``make crossings`` (signoff
run on crossings/jinsa_crossings.toml, outside CI) at four crossings of the
specification's ranges, on this tree with the drawn slice extracted. The
corners are ss at 1.08 V and -40 C with the best-case passives, ff at
1.08 V and 125 C, ff at 1.32 V and 125 C with the worst-case passives, and
ss at 1.08 V and 125 C. The table below gives the worst figure of each row
over the four.

======================  ================  ==========  ===============================
Row                     Limit             Worst       Where
======================  ================  ==========  ===============================
read_snm                at least 120 mV   173.8 mV    ff, 1.08 V, 125 C
cell_write_time         at most 1 ns      0.45 ns     ss, 1.08 V, 125 C
cell_read_current       at least 20 uA    27.9 uA     ss, 1.08 V, 125 C
sa_wrong_decisions      0                 0           every crossing
sa_full_levels          at most 10%       57.6%       ss, 1.08 V, 125 C
slice_write_time        at most 0.5 ns    0.25 ns     ss, 1.08 V, 125 C
delay_step_spread       at most 20%       20.6%       ff, 1.32 V, 125 C, slow passives
delay_monotonic         1                 1           every crossing
ctrl_register_errors    0                 0           every crossing
ctrl_low_phase_errors   0                 0           every crossing
access_time             at most 5 ns      3.26 ns     ss, 1.08 V, 125 C
access bit errors       0                 0           every crossing
======================  ================  ==========  ===============================

Every block works at every crossing. The trim steps spread by 20.6% at the
fast process with slow passives, just past the project's 20%, and the
amplifier misses full levels there as at the sign-off corners. Both stand in
signoff/pending. The write of the extracted slice, now timed from WSEL at
the slice, meets 0.5 ns at ss, 1.08 V and 125 C with 0.25 ns to spare.

11 Simulation cost
------------------

Each simulation below took one thread. The seconds a run are wall times of
the clean-clone CI run of commit 6725d40 on 8 cores, from the times of the
files in each run folder, so they include the wait for a core. Bench spread
ran its two decks at once, so a sample held two cores. That run of
``.ci/run`` took 95 min 29 s of wall time and 702 min of CPU, of which the
check of the rows of signoff/jinsa.toml took 5701 s. The table below gives
each bench.

====================  ==========  ========  ==============================
Bench                 Corners     Cycles    Seconds a run
====================  ==========  ========  ==============================
cos4_window           tt          130       3349
trimmed               five        19 + 9    2993 to 3218
                                  + 71
trimmed_dice          two dice    19 + 71   3489 and 3624
spread                tt and      4 a deck  2202 to 2526, two samples each
                      ss_cold
hold                  five        10        447 to 672
read_energy           tt          6         183
read_energy_free      tt          6         222
access_time           ss_cold     6         163 and 188
standby               ff_hot      2         68
ctrl_sequence         three       4         66 and 67
sa_offset             tt          none      13 to 18 a sample, 40 samples
sa_offset_reference   tt          none      12 to 15 a sample, 40 samples
block benches         five        none      3 or less
====================  ==========  ========  ==============================

The runs add up to 40,400 s, of which bench trimmed takes 15,600 s, bench
spread 9,300 s and bench trimmed_dice 7,100 s. Against the CI run of commit
9b74b6a, the wall time fell by 22 minutes and the CPU time by 4%. Most of
the gain is bench spread, whose two decks then ran at once (design note 42).
With up to twelve simulations on eight cores each run was slower than in
the scratch runs of that note, so the windowed step grid saved little in CI
itself. On a machine with two cores the same run would take about six hours.

Bench model and bench model_decision count the CPU seconds of their own
ngspice runs, two of which run at once. The table below gives them from the
clean-clone CI run of commit 51023eb, whose check of the planted faults
reran bench model at ss_cold with the bitline fault. That run of
``.ci/run`` took 96 min 32 s of wall time and 639 min of CPU, of which the
check of the rows of signoff/jinsa.toml took 5248 s and the check of the
faults 519 s. The wall times of the table above were not measured again in
that run.

=====================  ==========  ================================
Bench                  Corner      CPU seconds
=====================  ==========  ================================
model                  tt          696
model                  ss_cold     1205
model                  ff_hot      1094
model                  sf_cold     1211
model                  fs_hot      1160
model_decision         tt          1218
model, bitline fault   ss_cold     1001
=====================  ==========  ================================

At tt the corner is the trim condition, so the block runs are made once,
and elsewhere they run at both conditions. The nine-cycle whole-macro deck
takes 195 s to 240 s of each corner, the front end about 160 s and the
amplifier's coarse staircase about 115 s at each condition. Review finding
E5 aims at about five minutes a corner, and bench model takes two to four
times that.

12 Real-number model
--------------------

The real-number model, model/jinsa_model.sv, has the macro's ports and runs
in Icarus Verilog. It stores and returns data, and computes each read's
differential at SE, its decision and its access time, and the standby
current, from the supply, the temperature and the trim code. Bench model
fits its parameters at every corner from block runs on the transistors,
with the amplifier, its latch and the bitline load from the extracted
slice, and compares it with a short whole-macro deck at the corner. The
figures of this section come from the clean-clone CI run of commit 51023eb
unless a paragraph names another run, and each says whether it comes from
the model or from the transistors.

12.1 Equations
^^^^^^^^^^^^^^

A read of one slice, with times counted from the rising edge of CLK, is
the following. Here e_delay, e_cell and the offset's own error are the
die's mismatch, and n_opposite counts the cells of the selected column
that hold the opposite value.

::

    t_se      = clock_to_launch + delay_code[code] (1 + e_delay) + dly_to_se
    R(t)      = 0                                  t <= t0
                (t - t0)^2 / (2 wordline_rise)     t0 < t < t0 + wordline_rise
                t - t0 - wordline_rise / 2         after,  t0 = wordline_start
    linear    = cell_current (1 + e_cell) R(t) / bitline_capacitance
    dv(t)     = (1 - exp(-current_droop linear)) / current_droop
                - n_opposite cell_leakage (t - t0) / bitline_capacitance
    decided   = dv(t_se + decision_window)
    correct   = decided > offset against the stored value
    access    = t_se + se_to_decision + decision_to_dout
                + regeneration_time ln(0.1 V / max(|decided - against|, 1 mV))
    standby   = 256 cell_leakage + periphery_leakage

Each quantity is measured at the corner and at the trim condition, 27 C and
1.2 V on the corner's process, and the model carries it between them with
a law of supply and temperature whose two constants meet both values. Cell
currents follow an alpha-power law, delays C V / I with the same form of
current, leakages an exponential of temperature and supply, and the offset
a line in the supply. DOUT goes unknown when TRIM moves during an access.

12.2 Parameters
^^^^^^^^^^^^^^^

The table below gives the fitted value of each parameter at the corner's
own supply and temperature (transistors, extracted slice for the
amplifier, the latch and the bitline load). At tt the corner is the trim
condition. wordline_start is the one parameter fitted from the
whole-macro reads, through codes 0 and 7.

====================  =====  ========  ========  ========  ========  ========
Parameter             Unit   tt        ss_cold   ff_hot    sf_cold   fs_hot
====================  =====  ========  ========  ========  ========  ========
cell_current          uA     53.66     28.86     74.14     33.15     40.02
cell_current_sigma    %      5.80      8.94      3.99      8.39      5.99
cell_leakage          pA     4.52      0.0211    1.93e+03  0.0462    718
bitline_capacitance   fF     44.15     42.35     45.04     42.09     43.77
current_droop         1/V    0.371     1.033     0.074     0.624     0.646
wordline_rise         ps     98.5      142.2     74.0      101.2     135.1
delay_code0           ps     276.6     464.4     192.8     368.9     354.9
delay_code3           ps     418.6     671.4     298.2     558.7     531.3
delay_code7           ps     603.9     940.7     416.7     811.5     753.3
delay_sigma           %      1.88      2.65      1.41      2.75      1.88
clock_to_wordline     ps     928.0     1510.7    668.3     1178.7    1192.3
clock_to_launch       ps     552.0     907.4     391.8     700.6     705.5
dly_to_se             ps     106.2     166.6     79.0      128.7     139.0
offset_mean           mV     -5.16     -0.96     -20.76    -1.08     -6.60
offset_sigma          mV     9.92      8.49      11.42     9.13      10.62
decision_window       ps     53.2      79.0      28.8      79.6      53.9
se_to_decision        ps     109.9     180.5     82.8      147.5     136.2
regeneration_time     ps     5.8       17.3      2.5       13.0      5.7
decision_to_dout      ps     511.7     892.7     357.5     631.0     680.7
periphery_leakage     nA     30.2      12.1      2.59e+03  14.8      406
wordline_start        ps     932.2     1523.5    658.1     1193.9    1187.8
====================  =====  ========  ========  ========  ========  ========

The trim condition of each process gives the figures below, on which the
model's trim search runs.

====================  =====  ========  ========  ========  ========  ========
Parameter             Unit   tt        ss        ff        sf        fs
====================  =====  ========  ========  ========  ========  ========
cell_current          uA     53.66     42.47     65.67     47.71     59.37
cell_current_sigma    %      5.80      6.42      5.19      6.09      5.47
bitline_capacitance   fF     44.15     44.26     43.93     43.16     45.44
delay_code0           ps     276.6     345.7     222.5     275.2     278.1
delay_code3           ps     418.6     515.5     342.0     426.5     415.0
delay_sigma           %      1.88      2.01      1.75      2.02      1.73
offset_mean           mV     -5.16     -0.24     -8.04     -5.64     -4.20
offset_sigma          mV     9.92      9.98      10.37     10.01     9.81
decision_window       ps     53.2      65.9      38.0      57.9      48.3
====================  =====  ========  ========  ========  ========  ========

12.3 Agreement with the transistors
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The whole-macro deck reads the worst columns at codes 0, 1, 3 and 7, with
slices 0 and 2 reading one polarity while slices 1 and 3 read the other.
The model's nominal die sets code 3 at every corner, so no further read is
needed. The table below gives the differential at SE, the mean of the two
polarities, and the access time at code 3, from the model and from the
transistors, with the largest access error over every read and the
largest error of the differential at codes 1 and 3 in either polarity.

=======  ==============  ==============  ==============  =========  ============
Corner   Code 1 (mV)     Code 3 (mV)     Access (ps)     Access     Differential
         model / trans.  model / trans.  model / trans.  error (%)  error (mV)
=======  ==============  ==============  ==============  =========  ============
tt       17.5 / 22.1     113.6 / 126.3   1695 / 1834     13.4       20.6
ss_cold  18.9 / 16.7     97.5 / 98.6     2812 / 3049     13.5       6.7
ff_hot   22.6 / 24.0     121.1 / 129.9   1208 / 1295     10.9       17.9
sf_cold  19.2 / 22.8     109.1 / 118.5   2160 / 2341     13.1       16.4
fs_hot   19.0 / 21.1     106.2 / 113.4   2191 / 2369     13.1       14.5
=======  ==============  ==============  ==============  =========  ============

The access time agrees within the specification's 15% at every corner,
with 1.5 points to spare at the worst. The model's access is short at
every read, about 20 ps of it in the time to SE and the rest after SE,
where the block run's amplifier, whose bitlines are held by sources
through 5 kOhm and whose SE comes from its own kit buffer, decides and
drives DOUT sooner than the macro's. The differential misses
the project's 5 mV, by up to 20.6 mV at tt, because the two polarities of
the macro differ by up to 15.8 mV at code 3 and the model reads both alike
(design note 44). The row model_differential stands pending.

12.4 Decision rule
^^^^^^^^^^^^^^^^^^

Bench model_decision plants eight offsets from -65.7 mV to +59.8 mV in
copies of the extracted slice, measured by bisection on each copy, and
reads codes 0 and 1 in both polarities at tt, 32 reads. It fits the model
from its own block runs and gives the model the same offsets. The table
below gives the boundary between pass and fail of each code, as offsets
against the read, and the differential on which the model decides.

=====  ========================  ========================  =================
Code   Transistors pass against  Transistors fail against  Model decides on
=====  ========================  ========================  =================
0      25.8 mV                   29.4 mV                   19.2 mV
1      59.8 mV                   65.7 mV                   68.7 mV
=====  ========================  ========================  =================

The model decides 4 of the 32 reads otherwise than the transistors, three
at code 0 that it fails and one at code 1 that it passes. Its fixed window
of 53 ps after SE gives too little at code 0 and too much at code 1 (design
note 45), and the row model_decision_disagreements stands pending.

12.5 Trim yield
^^^^^^^^^^^^^^^

Each of 200 dice draws, with a fixed seed, four amplifier offsets, eight
worst-column cell currents and one delay-line error from the sigmas of the
trim condition. The model runs the trim search of jinsa/trim.py at the
trim condition and proves the die at the corner. A die is good when its
trim is accepted and every read at the corner is correct with a
differential at SE between 80 mV and 250 mV. The table below gives the
yield, the trimmed codes, the shares of dice outside that range and the
nominal die's trimmed differential at the corner, all from the model.

=======  ======  ======  ======  ======  ========  =========  ==========  =======
Corner   Yield   Code 3  Code 4  Other   Rejected  Under      Over        Nominal
         (%)     (dice)  (dice)  codes   (dice)    80 mV (%)  250 mV (%)  (mV)
=======  ======  ======  ======  ======  ========  =========  ==========  =======
tt       100.0   128     72      0       0         0.0        0.0         113.6
ss_cold  80.0    152     48      0       0         20.0       0.0         97.5
ff_hot   100.0   166     34      0       0         0.0        0.0         121.1
sf_cold  98.5    125     75      0       0         1.5        0.0         109.1
fs_hot   99.0    143     57      0       0         1.0        0.0         106.2
=======  ======  ======  ======  ======  ========  =========  ==========  =======

No die was rejected, none was set above code 4, and none read over 250 mV,
so no die of the model falls under the top-code reject of review finding
E7, and each is trimmed to code 3 or 4. The yield misses the stretch
row's 99% at ss_cold and sf_cold. The figure below, made by jinsa/plots.py
from the logs of bench model in the same run, shows the trimmed codes at
every corner.

.. image:: model_yield.png

The model's spreads stand beside those of the transistor benches as
follows. Its offset sigma of 9.92 mV at tt, from twenty extracted slices,
lies beside 8.41 mV from the forty samples of bench sa_offset. Its delay
sigma of 1.88% of code 3 at tt, about 7.9 ps, lies beside the 7.2 ps to
7.6 ps of SE timing of bench spread (section 4.5), and 2.65% at ss_cold,
about 17.8 ps, beside 14.1 ps to 14.8 ps. Its cell-current sigma of 5.8% at
tt and 8.9% at ss_cold lies above the 4.0% to 5.1% and 5.7% to 7.7% of the
spread bench. The model puts 20% of dice under 80 mV at ss_cold where the
spread bench predicts 54%. The two differ mainly in the nominal die, whose
worst read the model puts at 97.5 mV at ss_cold against the 87.2 mV of
bench trimmed, a difference not traced yet, though bench model's deck
reads the two polarities in other slices with other neighbours than bench
trimmed's. They differ also in the trim, which in the model
moves 24% of the dice at ss to code 4, where the spread bench keeps every
die at code 3.

13 Open items
-------------

Bench model fits the real-number model, model/jinsa_model.sv, to the
transistors at every corner and runs its yield over 200 dice, and bench
model_decision compares its decisions with reads against planted offsets.
The model's differential misses its 5 mV at codes 1 and 3 (design note
44), and its decision differs from the transistors' on 4 of 32 planted
reads (design note 45). The test logic jinsa_bist with its flow and the
planted fault of the logic are not built. Row 4 is met on the nominal die
at every corner but not over mismatch, where the spread predicts that
about half of all dice read under 80 mV at ss_cold, and the design's rows
die_margin_tt to die_margin_fs_hot that hold it are missed (section 4.5).
The design's row sa_full_levels, the stretch row standby_leakage and the
spread of the trim steps at one crossing are not met either, and
signoff/pending lists every open item with its reason and best figure.
