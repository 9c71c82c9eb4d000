* ==============================================================================
* jinsa_dout.spice : set-reset output latch and DOUT driver
* ==============================================================================
* OUTB low sets DOUT, OUT low resets it, and both high hold it. SE low
* holds both sense amplifier outputs high, so writes and idle cycles leave
* DOUT alone. Q and QB are ports only so that benches can set the latch at
* the first edge on the schematic and on the extracted slice alike.

.subckt jinsa_dout OUT OUTB DOUT Q QB VDD VSS

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
* The trip point is set near 0.4 V, below the common-mode dip of both
* amplifier outputs early in a decision, so the latch never sees both.

XSETN   SET   OUTB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1   $ strong NMOS pulls the trip point low
XSETP   SET   OUTB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XRSTN   RESET OUT  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1   $ mirror of XSETN, equal amplifier load
XRSTP   RESET OUT  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* ------------------------------------------------------------------------------
* NOR latch
* ------------------------------------------------------------------------------
* QB = NOR(SET, Q) and Q = NOR(RESET, QB).

XQBN1   QB    SET   VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1  $ pulls QB low within 40 ps of SET
XQBN2   QB    Q     VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQBP1   QBM   SET   VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1  $ series pair, twice the NMOS width
XQBP2   QB    Q     QBM VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XQN1    Q     RESET VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1  $ mirror of XQBN1
XQN2    Q     QB    VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XQP1    QM    RESET VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XQP2    Q     QB    QM  VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

XDON    DOUT  QB    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 20 fF in about 120 ps at ss_cold
XDOP    DOUT  QB    VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=2   $ rise equal to the fall

.ends jinsa_dout
