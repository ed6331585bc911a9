* bd_cmp: StrongARM latch comparator (evaluates while clk is high, resets while low) and a
* NAND SR output latch that holds q/qb through the reset phase; q = 1 when inp > inn.
* Ports: inp inn clk q qb vdd vss.  Budget: <= 1 uA at tt in Mode A, dynamic only (architecture.md,
* Blocks, ports and budgets). Inputs: 0.65 to 1.15 V common mode, up to +-0.27 V a side (int2's
* outputs). In the modulator clk is p1: the decision is taken on p1's rise, and q must settle early
* in phi1 for the DAC. Sizes are near minimum: every precharged node costs C vdd^2 f; input pair
* on lvt so that 0.65 V of common mode still evaluates at ss_cold (1.7 V, -40 C).
* Nodes: dp/dn input-pair drains, oa/ob latch outputs (oa falls when inp > inn), t tail,
* ia/ib and sa_n/sb_n the buffered set signals, sa/sb the NAND stacks' middle nodes.
.subckt bd_cmp inp inn clk q qb vdd vss
* name  d    g    s    b    model                        size              reason
XMT     t    clk  vss  vss  sky130_fd_pr__nfet_01v8      W=1 L=0.15        $ clocked tail: fast evaluation with 1.7 V gate drive
XM1     dp   inp  t    vss  sky130_fd_pr__nfet_01v8_lvt  W=2 L=0.5         $ input pair, lvt: evaluates at 0.65 V CM at ss_cold; 1 um2 keeps offset and kickback modest
XM2     dn   inn  t    vss  sky130_fd_pr__nfet_01v8_lvt  W=2 L=0.5         $ input pair, matched to XM1
XM3     oa   ob   dp   vss  sky130_fd_pr__nfet_01v8      W=0.6 L=0.15      $ cross-coupled NMOS, small: latch capacitance sets the power
XM4     ob   oa   dn   vss  sky130_fd_pr__nfet_01v8      W=0.6 L=0.15      $ cross-coupled NMOS, matched to XM3
XM5     oa   ob   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.6 L=0.15      $ cross-coupled PMOS, regenerates to vdd
XM6     ob   oa   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.6 L=0.15      $ cross-coupled PMOS, matched to XM5
XMR1    oa   clk  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ reset: output to vdd while clk is low (half a period to do it)
XMR2    ob   clk  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ reset, matched to XMR1
XMR3    dp   clk  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ reset of the pair drains: no memory of the last decision
XMR4    dn   clk  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ reset, matched to XMR3
* buffers: oa and ob see two identical inverters whose state is the same through reset, so the
* SR latch's state (which changes a NAND's input capacitance) cannot pull the next decision
XIA1    ia   oa   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ buffer A, minimum: light, state-independent load on oa
XIA2    ia   oa   vss  vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15     $ buffer A
XIB1    ib   ob   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ buffer B, matched to buffer A
XIB2    ib   ob   vss  vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15     $ buffer B
XJA1    sa_n ia   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ second buffer A: active-low set for the NAND latch
XJA2    sa_n ia   vss  vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15     $ second buffer A
XJB1    sb_n ib   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ second buffer B
XJB2    sb_n ib   vss  vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15     $ second buffer B
* NAND SR latch: sa_n low (oa low, inp > inn) sets q = 1, sb_n low sets qb = 1; both high (reset) holds
XMA1    q    sa_n vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ NAND A pull-up (set input sa_n)
XMA2    q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ NAND A pull-up (feedback)
XMA3    q    sa_n sa   vss  sky130_fd_pr__nfet_01v8      W=0.84 L=0.15     $ NAND A stack, twice the width for a series pair
XMA4    sa   qb   vss  vss  sky130_fd_pr__nfet_01v8      W=0.84 L=0.15     $ NAND A stack
XMB1    qb   sb_n vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ NAND B, mirror of NAND A: symmetric
XMB2    qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15     $ NAND B pull-up (feedback)
XMB3    qb   sb_n sb   vss  sky130_fd_pr__nfet_01v8      W=0.84 L=0.15     $ NAND B stack
XMB4    sb   q    vss  vss  sky130_fd_pr__nfet_01v8      W=0.84 L=0.15     $ NAND B stack
.ends bd_cmp
