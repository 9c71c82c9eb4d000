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

The access times of section 3 and the read energies of section 7 hold for
the load that benches trimmed, access_time and read_energy put on each DOUT
bit, the D input of a kit flop (sg13g2_dfrbp_1) and 15 fF of wire. The DOUT
driver charges that load from the macro's supply, so the read energy
includes it. A heavier load slows DOUT and adds to the energy of every read
in which a DOUT bit rises (section 7).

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

A read takes at most 1.989 pJ at tt, for address 63 (1111) after address 0
(0000), the costliest read of bench read_energy, in which every address
bit and every DOUT bit rises. Section 7 gives every read of the bench and
each block's share, from the clean-clone CI run of commit fca27be.

The sense amplifier's offset sigma at tt on the extracted slice is 9.57 mV
over the 40 samples of bench sa_offset (clean-clone CI run of commit
44da347), and 9.49 mV over the 200 samples of ``make offset`` on commit
1e9219c, against the specification's 10 mV (section 5).

3 Timing
--------

The table below gives the clock-to-data access time, from CLK at 50% to DOUT
at 50%, for reads of 0 and 1 after the opposite value. The code-3 figures
come from the proof reads of bench trimmed, and the code-7 figures from
bench access_time at ss_cold and 1.08 V, in the clean-clone CI run of
commit fca27be. The specification's limit is 5 ns.

=========  ======================  ==================================
Corner     Access at code 3 (ns)   Access at code 7 (ns)
=========  ======================  ==================================
tt         1.86
ss_cold    3.13                    3.37 at -40 C, 3.33 at 125 C
ff_hot     1.31
sf_cold    2.40
fs_hot     2.41
=========  ======================  ==================================

The access time at code 7 was 2.87 ns in the first cut, whose slice was
schematic, and 3.41 ns on the first drawn slice. The lighter circuits of
design note 47 moved it from 3.31 ns to 3.37 ns.

4 Trim
------

4.1 Delay line
^^^^^^^^^^^^^^

The delay line's first stage copies a wordline driver and its load and is
launched with the rows' own kind of gate. One current-starved stage
follows, whose NMOS has its gate at VDD while it times, so that its current
tracks the cell's, and TRIM switches binary-weighted MOS capacitors onto
the starved node. Once SE has fired, SE_B turns the starved NMOS off, so
the starved node stops near DLY's trip point. The table below gives the
delay from the replica wordline at 50% to DLY at 50% (bench delay_codes,
schematic, clean-clone CI run of commit fca27be).

=========  ======  ======  ======  ==============  ==========
Corner     Code 0  Code 3  Code 7  Mean step (ps)  Step spread
=========  ======  ======  ======  ==============  ==========
tt         141     265     437     42.3            12.4%
ss_cold    260     434     681     60.1            17.0%
ff_hot     85      177     289     29.1            18.2%
sf_cold    204     372     612     58.3            17.9%
fs_hot     170     322     530     51.5            8.0%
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
no measured read is the first access after the start (design note 35). The
timing of the reads at codes 0 and 1, where the trim decides, is simulated
with steps of at most 10 ps, and that of codes 2 to 7 with steps of up to
0.1 ns, with which they read 13 mV to 19 mV lower at tt and code 2 still
reads 52 mV or more (design note 49). The table below gives the
differential at the amplifier inputs when SE crosses VDD/2, the lower of
the two polarities and the worst of the four slices, in mV, from the trim
search of bench trimmed on each corner's process in the clean-clone CI run
of commit 44da347, whose trim search still timed every code finely.

=======  =====  =====  =====  =====  =====  =====  =====  =====
Process  0      1      2      3      4      5      6      7
=======  =====  =====  =====  =====  =====  =====  =====  =====
tt       -5.9   18.1   64.4   117.1  166.3  217.2  263.9  309.3
ss       -6.5   15.7   58.5   108.1  155.7  202.3  248.2  289.7
ff       -5.0   21.4   72.4   125.3  178.5  227.6  276.3  319.9
sf       -6.0   20.3   68.5   120.5  168.4  217.2  262.2  306.4
fs       -5.5   17.2   64.1   117.3  167.8  220.3  268.4  313.1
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
and the checkerboard is then written and read back. The bench runs the
checkerboard's inverse as a second deck beside the first, whose cells start
with the first deck's words, so that each write still flips its cells
(design note 48). Bench model's whole-macro deck reads the worst columns at
the corner at codes 0, 1, 3 and 7, each slice in one polarity a read
(section 12.3), and then twice at code 5, the slowest code that the trim
sets. The table gives the smallest step of a slice from code 0 to code 7,
whose two reads are of opposite polarities, and the largest differential of
the second read at code 5. The first read at code 5, right after the read
at code 7, read 19 mV to 29 mV more in slices 1 and 3 (259.7 mV at tt), and
a die keeps one code, so the row takes the second. The cause was not
isolated. The code-5 figures come from ``signoff sim`` of bench model at
each corner on the scratch tree of commit 0f79312, and every other figure
of the table from the clean-clone CI run of commit 44da347. The
specification's row bitline_differential asks for at least 80 mV at SE, and
the project's rows bitline_differential_high and top_code_differential for
at most 250 mV.

=========  ====  ======  ==============  =========  ===========  =============  =============
Corner     Code  Errors  At SE (mV)      Step (mV)  Code 5 (mV)  SE to WL (ps)  Lowest BL (V)
=========  ====  ======  ==============  =========  ===========  =============  =============
tt         3     0       116.1 to 122.5  45.8       231.3        174            0.51
ss_cold    3     0       92.2 to 97.0    35.7       181.1        280            0.51
ff_hot     3     0       111.6 to 120.0  44.3       225.4        127            0.53
sf_cold    3     0       109.5 to 115.2  40.5       207.8        223            0.50
fs_hot     3     0       102.9 to 109.0  40.3       205.8        220            0.44
=========  ====  ======  ==============  =========  ===========  =============  =============

4.4 Mismatch dice
^^^^^^^^^^^^^^^^^

Bench trimmed_dice runs the same trim and proof on two mismatch samples with fixed seeds, each die trimmed at 27 C and
1.2 V on the ss process on its own reads and proven at ss_cold. The table
below gives each die's trim and proof in the clean-clone CI run of commit
fca27be.

======  ====  ======  ======  ==============  ==============
Die     Code  Code 0  Errors  Code 0 (mV)     At SE (mV)
======  ====  ======  ======  ==============  ==============
seed 1  3     yes     0       -8.9 to 2.1     61.3 to 84.1
seed 2  3     yes     0       -5.5 to 7.0     88.7 to 127.4
======  ====  ======  ======  ==============  ==============

Both dice passed code 0 and kept code 3, and both read without error.
Their worst reads at ss_cold were 61.3 mV and 88.7 mV, 30.9 mV and 3.5 mV
under the nominal die's 92.2 mV, so seed 1 misses row 4's 80 mV. Two dice
cannot show the 0.135% point that row 4 needs, so no row gates their
differential, and section 4.5 gives the spread that it must cover.

4.5 Spread and margin
^^^^^^^^^^^^^^^^^^^^^

Bench spread measures the spread of the read path on the extracted slice at
code 3. A sample holds eight dice, each with its own control block, delay
line, row decoder, extracted slice and four columns of sixteen cells, all
with the kit's mismatch and driven from common sources through kit buffers.
The dice run two to a deck, and deck k of sample s draws its dice from seed
100 s + k, because one deck of eight took 3.8 times the CPU (design note
49).
Each die reads address 1, 0 and 1 after an idle cycle, and the last two
reads are measured with ngspice held to 10 ps steps through their timing,
as in bench trimmed. The common term is the sigma of the delay from the
wordline to SE over the dice times the slope of the differential at SE. The
read-by-read term is the sigma of the read current of forty more cells over
its mean, times the mean differential. A die's worst read is its common
shift plus the lowest of eight reads, and the bench solves for the nominal
differential at which that read falls under 80 mV with a probability of
0.135%. The sign-off run takes two mismatch samples at tt and at ss_cold.
Bench spread_starved runs a second deck beside each, with mismatch on
the starved device XSS alone, for that device's share of the timing
variance. No row reads it, so the sign-off run leaves it out. In the
clean-clone CI run of commit 9b74b6a, when bench spread still ran both
decks, the share of XSS in the timing variance came out between 81% and
140% over the four samples. It is the ratio of two variances of eight dice
each, whose 90% range spans a factor of about 3.8 either way, so it says
only that XSS carries most of the common term.

The table below gives each sample in the clean-clone CI run of commit
44da347. Its columns are the sigma of the wordline-to-SE delay, the slope
of the differential at SE, the common sigma, the cell-current sigma, the
read-by-read sigma, the mean of the sixteen measured reads and the nominal
differential that a die needs.

=======  ======  =========  =======  ======  ======  ======  ======  ======
Corner   Sample  SE sigma   Slope    Common  Cell    Read    Mean    Need
                 (ps)       (mV/ps)  (mV)    (%)     (mV)    (mV)    (mV)
=======  ======  =========  =======  ======  ======  ======  ======  ======
tt       1       10.6       1.24     13.1    4.6     5.5     120.1   129.2
tt       2       13.5       1.20     16.1    5.8     6.7     115.7   142.6
ss_cold  1       18.8       0.66     12.4    6.7     6.4     95.6    134.2
ss_cold  2       32.8       0.63     20.6    8.5     7.8     92.2    168.4
=======  ======  =========  =======  ======  ======  ======  ======  ======

The timing sigma rises from tt to ss_cold while the slope halves, so the
common term is 13.1 mV to 16.1 mV at tt and 12.4 mV to 20.6 mV at ss_cold.
The second sample at ss_cold holds the widest timing spread of the four,
32.8 ps over its eight dice. The cell-current sigma is 4.6% to 5.8% at tt
and 6.7% to 8.5% at ss_cold, where the cells draw 29.2 uA to 29.4 uA
against 53.9 uA to 54.1 uA. Every read of the 64 was correct, and the
lowest were 58.2 mV and 60.3 mV at ss_cold. Eight dice a sample give a
sigma that scatters by about a quarter from sample to sample, and the
samples of the run of commit fca27be, drawn from other seeds in one deck
of eight, asked for 116.9 mV to 128.5 mV.

The nominal differential that the spread asks for is 142.6 mV at tt and
168.4 mV at ss_cold, the larger sample of each. The table below sets it
beside the nominal die's worst trimmed read of section 4.3 at every corner,
with the spread of tt for tt and ff_hot and that of ss_cold for the
three corners at 1.08 V, and gives the share of dice whose worst read falls
under 80 mV. The share takes the mean common and cell sigmas of the two
samples, and every read of a die at the nominal die's worst read.

=========  =========  =========  ============  ====================
Corner     Spread of  Need (mV)  Nominal (mV)  Dice under 80 mV (%)
=========  =========  =========  ============  ====================
tt         tt         142.6      116.1         3.4
ff_hot     tt         142.6      111.6         6.0
ss_cold    ss_cold    168.4      92.2          45
sf_cold    ss_cold    168.4      109.5         15
fs_hot     ss_cold    168.4      102.9         25
=========  =========  =========  ============  ====================

Row 4 over mismatch is therefore not met. At ss_cold close to half of all
dice read a worst column under 80 mV, although every read of the spread
bench and of the dice was still correct. The project rows die_margin_tt to
die_margin_fs_hot hold the nominal die's worst trimmed read to 120 mV at
tt and ff_hot and to 131 mV at the three corners at 1.08 V, from earlier
runs of the same bench, under the need of this run. Every one of the five
rows is missed and stands in signoff/pending.

The two dice of section 4.4 compare with this spread as follows. Taking the
mean sigmas at ss_cold, a die's worst read lies on average 10.0 mV under
the nominal die's worst read, with a sigma of 17.0 mV. The dice lost
30.9 mV and 3.5 mV, 1.2 sigma beyond that mean and 0.4 sigma short of it.
About one die in nine lies 1.2 sigma out, so two dice can neither confirm
the spread nor show it wrong.

Three recorded attempts to raise the differential at ss_cold without
raising the read energy at tt are in design notes 39 to 41. Linear trim
loads raised the read energy at tt to 1.992 pJ, 15 fJ of the 23 fJ left,
for a gain that follows the capacitor corner rather than the cell. A
starved stage copied from the cell's read path and wider cell devices took
it over 2 pJ, to 2.002 pJ and 2.058 pJ. None was kept. The best figure at
ss_cold, 111.2 mV with the wider cells, came from runs with ngspice's long
steps and is still under the 168.4 mV that the spread now asks for. A guard of
four codes would cost 40 fJ to 45 fJ, which the worst read of 1.989 pJ
cannot take.

5 Sense amplifier
-----------------

The amplifier is a latch whose NMOS pair is cross-coupled directly and whose
PMOS gates reach the opposite output through series NMOS gated by the
bitlines. The selected column stays joined to its inputs through the
decision. Its outputs and gate nodes are held at VDD while SE is low, and a
PMOS across each series NMOS completes the latch once DONEB, SE inverted
by one gate with a long NMOS, falls about 300 ps after SE at tt. The
table below gives the block runs of bench sa_decision, where each decision
follows the opposite one with 10, 80 and 250 mV on the inputs (schematic
amplifier alone, clean-clone CI run of commit fca27be).

=========  ===============  ===================  ==========================
Corner     Wrong decisions  Worst rail error at  Slowest time to full
                            250 ps (%)           levels (ps)
=========  ===============  ===================  ==========================
tt         0                45.9                 337
ss_cold    0                51.7                 599
ff_hot     0                19.5                 260
sf_cold    0                52.8                 465
fs_hot     0                56.2                 446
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
As built, series NMOS gated by the bitlines    9.57
Series NMOS gates at VDD                       9.64            5.71
=============================================  ==============  ==============

The sigmas come from bench sa_offset and bench sa_offset_reference in the
clean-clone CI run of commit fca27be, and the paired difference is the largest difference between the two
offsets of one seed. The 40 samples of bench sa_offset have a mean of
-4.47 mV, held by the project's row sa_offset_mean to 5 mV, against
-0.26 mV with the series gates at VDD, so the shift comes with the series
NMOS and their wiring and moves every die alike. In this form the latch
resistance brings no measurable benefit, 0.07 mV on 9.64 mV, because the
series NMOS conduct only after the decision (design note 10). A form that
holds the gate nodes a threshold below VDD was tried and gave 9.76 mV against
9.43 mV for its own comparison on the schematic, so it was not kept (design
note 11).

A sigma from 40 samples scatters by about a tenth from one draw to the
next, so ``make offset`` runs bench sa_offset over 200 samples at tt against
the same 10 mV. The table below gives the sigma of each run of 40 and of
all 200, on the extracted slice, from ``make offset`` on commit 1e9219c.

=================  =========  ==========
Seeds              Mean (mV)  Sigma (mV)
=================  =========  ==========
1 to 40            -4.47      9.57
41 to 80           -1.60      10.71
81 to 120          -3.55      8.28
121 to 160         -2.58      9.32
161 to 200         +0.00      9.21
1 to 200           -2.44      9.49
=================  =========  ==========

The sigma over 200 samples meets the 10 mV, but one run of 40 in five
misses it, so the locked row passes or fails by its draw. Most of the
variance comes from the latch NMOS pair, whose mismatch the input pair's
gain divides. An input pair of 10 um by 0.13 um gave 8.72 mV over the same
200 seeds, but it was not kept, because the model's trim yield at ss_cold
fell from 82.5% to 73% with it (design note 50).

6 Bitcell
---------

The cell has a 0.3 um pull-down, a 0.15 um pull-up and a 0.2 um pass gate,
all at 0.13 um. The table below gives its figures (benches read_snm and
cell_write, schematic, clean-clone CI run of commit fca27be).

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

Bench read_energy reads word 22 (0101) and word 41 (1010) in turn, then
word 0 (0000) and word 63 (1111) in turn, at tt and code 3 after an idle
cycle, with the four words stored in the cells from the start. It takes the
energy of each read as VDD times the macro's supply charge from its rising
CLK edge to the next. The reads of words 22 and 41 move every address and
data bit, and the reads of word 63 raise every DOUT bit. The table below
gives each read in the clean-clone CI run of commit fca27be.

=====  =======  ====  ===========
Cycle  Address  Data  Energy (pJ)
=====  =======  ====  ===========
1      22       0x5   1.884
2      41       0xA   1.924
3      22       0x5   1.910
4      41       0xA   1.924
5      0        0x0   1.740
6      63       0xF   1.980
7      0        0x0   1.835
8      63       0xF   1.989
=====  =======  ====  ===========

The worst read, address 63 (1111) after address 0 (0000), takes 1.989 pJ
against the specification's 2 pJ (row read_energy_worst_read), and the mean
of the eight reads, which the locked row read_energy holds, is 1.898 pJ.
Each DOUT bit that rises costs VDD squared times any load added to that of
section 1, 1.44 fJ for each femtofarad at 1.2 V. By that product, not by
simulation, the 11 fJ left under 2 pJ allows about 1.9 fF more on each of
the worst read's four rising DOUT bits. The table below gives each block's
mean current over that worst read, and in standby at ff_hot with CLK stopped
low and EN low (bench standby). The array's read current is drawn through
the bitlines, so it appears in the slices' column.

============  =====================  ============================
Block         Worst read at tt (uA)  Standby at ff_hot (nA)
============  =====================  ============================
jinsa_ctrl    28.1                   948
jinsa_delay   5.4                    208
jinsa_rowdec  3.4                    519
jinsa_array   0.0                    1271
jinsa_slice   26.7                   1113
total         63.7, 1.989 pJ         4060
============  =====================  ============================

The standby current of 4.06 uA misses the stretch limit of 0.5 uA. The
same eight reads from cells given no initial state take 1.81 pJ on
average (bench read_energy_free), against the 2 pJ of the stretch row
read_energy_free_state. The read took 3.04 pJ on the first drawn slice.
Flops on shared clock phases in place of the kit flops, the column selects
decoded in the control block, the row closed from DLY, an SE driver sized
for the redrawn slice and the slice's rows faced and joined to shorten its
wiring brought a read whose address and data change to 1.98 pJ (design
notes 27 to 31, 33 and 34). Measured over every read, the worst then took
2.22 pJ, and the lighter completion delay, control block, delay line, DOUT
driver and row decoder of design note 47 brought it to 1.989 pJ.

The table below gives the account of ``make account`` (jinsa/account.py)
for the same worst read, run on the read_energy folder of the clean-clone
CI run of commit fca27be. It reruns the deck with every net of the five blocks
saved, gives each net the wire capacitance of the netlist and the gate and
junction capacitance of its devices, from a characterisation of the kit's
models at tt, and sums VDD C dV over each net's rises in the cycle. The
measured figure is VDD times the charge of the block's supply.

============  =============  ===============  ===============
Block         Measured (fJ)  C V squared      Left over (fJ)
                             account (fJ)
============  =============  ===============  ===============
jinsa_ctrl    880            907              -27
jinsa_delay   168            158              10
jinsa_rowdec  106            133              -27
jinsa_array   0              5                -5
jinsa_slice   836            1396             -560
============  =============  ===============  ===============

The control block and the delay line are explained to within 4% and 6%,
so no crowbar path was found in them. The largest nets of the control block
are SE, WLEN, PRE_N and the selected YSELB, and its two clock phases take
about 0.09 pJ together. The account of the slices, the row decoder and the
array is larger than the measured charge, because charge that moves between
two nets without passing a supply, as in the equalizers, the amplifier's
drains and the cells' read disturbance, counts on both nets. So the slices'
account cannot show a crowbar current, and none is claimed for them. The
largest nets of a slice in this read are the amplifier output that falls,
DOUT with its load, and the input node with the selected bitline.

8 Layout and area
-----------------

The slice is drawn by layout/jinsa_slice.py at an assumed bitcell pitch of
2.70 um, so it is 10.80 um wide and 51.92 um tall, 561 um2. Its devices sit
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
amplifier's offset by about 20 mV (design note 34). The risers of switched
nets keep two tracks from those of IN and INB, because SE beside INB split
the two polarities at code 0 by about 20 mV (design note 47). In the
clean-clone CI run of commit fca27be, configuration slice finds no DRC error in the kit's KLayout deck, an LVS
match of 72 devices in Magic and Netgen, and a write within 0.23 ns at
ss_cold on the extracted slice, timed from WSEL at the slice (bench
slice_write, limit 0.5 ns). The extraction carries 142 fF of wiring,
against 150 fF before the completion delay became one inverter (design
note 47) and 180 fF before the rows were faced and joined (design note 33).

.. figure:: slice_layout.png

   The drawn slice, bitlines at the top (generated by layout/jinsa_slice.py
   --png).

The table below estimates the macro's area from the drawn slice and rough
densities for the parts that are not drawn.

==============  ==================================================  ===========
Part            Basis                                               Area (um2)
==============  ==================================================  ===========
4 slices        drawn, 43.2 um by 51.9 um                           2240
16 x 16 cells   a logic-rule cell of 2.7 um by 1.8 um               1240
row decoder     about 160 transistors at 1.5 um2 each, 60% used     400
control         13 flops of 20 devices, 13 kit gates, 50 devices    1000
delay line      about 50 devices and 7 trim capacitors              250
total           with 10% to 15% for rails and edges                 about 5800
==============  ==================================================  ===========

A layout with local Metal1 wiring in place of channels would make the slice
two to three times denser.

9 Extracted and schematic slice
-------------------------------

The rows that the specification judges on the extracted slice were also
run with the slice as schematic (``signoff sim signoff/jinsa.toml BENCH
--schematic``), without its wire loads, on the tree of the CI run of
commit 9b74b6a, and were not run again for the circuits of design note 47.
The table below gives both from that tree. The differential is that of the code-3 reads in the trim
search of bench trimmed at tt, the worst of four slices and both
polarities, which is the same read in both runs.

=======================  ==========  ===================  ===================
Row                      Corner      Schematic slice      Extracted slice
=======================  ==========  ===================  ===================
access_time              ss_cold     2.64 ns              3.31 ns
bitline_differential     tt          116 to 125 mV        99 to 112 mV
sa_offset_sigma          tt          8.75 mV              8.41 mV
=======================  ==========  ===================  ===================

Section 5 gives the extracted slice's offset sigma on the present circuits,
over the 40 samples of row sa_offset_sigma and the 200 samples of ``make
offset``. The schematic slice was not run over 200 samples.

Both differentials come from the tree before design note 35, whose steps of
up to 0.1 ns read the code-3 differential about 10 mV low, and were not
run again with the step grid.

10 Crossings
------------

Each block's shortest bench was run once with ``make crossings`` (signoff
run on crossings/jinsa_crossings.toml, outside CI) at four crossings of the
specification's ranges, on commit ab6a71b with the drawn slice extracted. The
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
sa_full_levels          at most 10%       57.3%       ss, 1.08 V, 125 C
slice_write_time        at most 0.5 ns    0.25 ns     ss, 1.08 V, 125 C
delay_step_spread       at most 20%       20.8%       ss, 1.08 V, -40 C, fast passives
delay_monotonic         1                 1           every crossing
ctrl_register_errors    0                 0           every crossing
ctrl_low_phase_errors   0                 0           every crossing
access_time             at most 5 ns      3.33 ns     ss, 1.08 V, 125 C
access bit errors       0                 0           every crossing
======================  ================  ==========  ===============================

Every block works at every crossing. The trim steps spread by 20.8% at the
slow process with fast passives and by 20.8% at the fast process with slow
passives, just past the project's 20%, where the run before the circuits
of design note 47 gave 20.6% at the second alone, and the amplifier misses
full levels there as at the sign-off corners. Both stand in
signoff/pending. The write of the extracted slice, timed from WSEL at the
slice, meets 0.5 ns at ss, 1.08 V and 125 C with 0.25 ns to spare.

11 Simulation cost
------------------

The clean-clone CI run of commit 44da347 on this machine's eight cores took
2 h 2 min 44 s of wall time and 861 min of CPU, of which the check of the
rows of signoff/jinsa.toml took 6696 s and the check of the faults 616 s.
The table below gives each bench of that run, with the minutes from the
start of the rows at which its runs began and ended, from the times of the
files in each run folder, so they include the wait for a core and the
sharing of the cores while more simulations ran than there are cores.

====================  ==========  ===============  =============
Bench                 Runs        Cycles a run     Minutes
====================  ==========  ===============  =============
cos4_window           tt          130              0 to 98.8
trimmed               five        19, then 39      0 to 71.5
                                  beside 35
trimmed_dice          two dice    19, then 39      67.2 to 111.6
                                  beside 35
model                 five        11 and blocks    10.6 to 67.2
model_decision        tt          two decks        71.5 to 101.9
spread                four        four decks of    69.5 to 82.1
                                  two dice
hold                  five        10               81.0 to 95.9
read_energy           tt          10               10.6 to 18.8
read_energy_free      tt          10               95.9 to 101.2
access_time           ss_cold     6                0 to 3.5
sa_offset             40 samples  none             3.4 to 10.6
sa_offset_reference   40 samples  none             87.6 to 94.7
====================  ==========  ===============  =============

The sign-off run starts the benches of the locked rows first, so bench
trimmed_dice could start only when bench trimmed and bench model were done,
and ran alone for its last ten minutes. For the first hour more than
fifteen simulations shared the eight cores, because bench trimmed runs its
two proof decks at once and bench model four decks. Bench model counts
the CPU seconds of its own ngspice runs: 1236 s at tt, 1974 s to 2165 s at
the other corners, of which 406 s to 457 s are its whole-macro deck, and
1889 s when the planted bitline fault reran it at ss_cold. Bench
model_decision counted 1974 s. Since that run, the trim search times only
codes 0 and 1 with the step grid, and bench model reads code 5 twice at
the end of its whole-macro deck, so thirteen cycles (design note 49). No
clean-clone CI run of that form was made here.

The clean-clone CI runs of commits 6725d40 and 51023eb took about 96
minutes on a faster machine, whose bench model counted 696 s to 1211 s. On
this machine the run of commit fca27be took 2 h 44 min with 915 min of CPU,
in part beside scratch runs. Against it, holding each cell's Q alone, four
decks of two dice for bench spread and bench model's top-code reads in
place of the step sweep cut the wall time by 41 minutes and the CPU by 6%.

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
slices 0 and 2 reading one polarity while slices 1 and 3 read the other,
and then code 5 twice for section 4.3. The model's nominal die sets code 3
at every corner, so no further read is needed. The table below gives the
differential at SE, the mean of the two polarities, and the access time at
code 3, from the model and from the transistors, with the largest access
error over every read and the largest error of the differential at codes 1
and 3 in either polarity, from the clean-clone CI run of commit 44da347.

=======  ==============  ==============  ==============  =========  ============
Corner   Code 1 (mV)     Code 3 (mV)     Access (ps)     Access     Differential
         model / trans.  model / trans.  model / trans.  error (%)  error (mV)
=======  ==============  ==============  ==============  =========  ============
tt       22.6 / 27.2     121.8 / 134.2   1710 / 1839     12.9       20.6
ss_cold  23.5 / 21.4     103.8 / 105.5   2861 / 3084     13.3       9.5
ff_hot   26.0 / 27.6     125.7 / 133.2   1220 / 1303     10.3       16.5
sf_cold  23.9 / 28.4     114.7 / 125.4   2191 / 2365     12.8       17.9
fs_hot   23.9 / 25.6     112.8 / 120.1   2211 / 2373     12.8       14.7
=======  ==============  ==============  ==============  =========  ============

The access time agrees within the specification's 15% at every corner,
with 1.7 points to spare at the worst. The model's access is short at
every read, about 20 ps of it in the time to SE and the rest after SE,
where the block run's amplifier, whose bitlines are held by sources
through 5 kOhm and whose SE comes from its own kit buffer, decides and
drives DOUT sooner than the macro's. The differential misses
the project's 5 mV, by up to 20.6 mV at tt, because the two polarities of
the macro differ, by 8.2 mV at code 3 at tt in the run of commit fca27be,
and the model reads both alike (design note 44). The row
model_differential stands pending.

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
lies beside 9.57 mV from the forty samples of bench sa_offset and 9.49 mV
from the 200 samples of ``make offset`` (section 5). Its delay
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
