* ==============================================================================
* demux.spice  -  1:4 demultiplexer, CMOS flip-flops
* ==============================================================================

.subckt demux d ck ld q0 q1 q2 q3 vdd vss

* ------------------------------------------------------------------------------
* Data delay
* ------------------------------------------------------------------------------
* The data is delayed by about 340 ps at tt before the first flop. Each
* demultiplexer is clocked by the edge opposite the one that launches its
* stream, so it captures every bit near its middle. The long-channel stages set
* the delay and the short ones give dd a sharp edge, because a slow edge there
* let the flop's clock-to-output creep up from about 100 ps before its sampling
* point at ss_hot, which costs that much setup.
XMDL1n    dl1       d         vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.52        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slow stage, sets the delay with XMDL2
XMDL1p    dl1       d         vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.52        ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ three times the nfet, so both edges take the same time
XMDL2n    dl2       dl1       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.52        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slow stage
XMDL2p    dl2       dl1       vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.52        ad=0.3654 as=0.3654 pd=3.1    ps=3.1    $ three times the nfet
XMDL3n    dl3       dl2       vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ sharpens the slow stages' edge
XMDL3p    dl3       dl2       vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ sharpens the slow stages' edge
XMDL4n    dd        dl3       vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ drives the first master's pass gate quickly
XMDL4p    dd        dl3       vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ drives the first master's pass gate quickly

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
XMCBn     ckb       ck        vss       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ local inverted clock
XMCBp     ckb       ck        vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ local inverted clock
XMCDn     ckd       ckb       vss       vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29   as=0.29   pd=2.58   ps=2.58   $ local true clock
XMCDp     ckd       ckb       vdd       vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15        ad=0.58   as=0.58   pd=4.58   ps=4.58   $ local true clock
XMLBn     ldb       ld        vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ local strobe complement
XMLBp     ldb       ld        vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ local strobe complement

* ------------------------------------------------------------------------------
* Shift register
* ------------------------------------------------------------------------------
* ck rests low whenever the clock stops (the converters hold their outputs low
* while en is low), so every master is transparent at rest and holds for at
* most half a clock period. The masters carry no keeper; the slaves keep theirs.
XMS0In    dd        ckb       s0_m      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMS0Ip    dd        ckd       s0_m      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMS0Mn    s0_mb     s0_m      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master, dynamic
XMS0Mp    s0_mb     s0_m      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, dynamic
XMS0Sn    s0_mb     ckd       s0_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMS0Sp    s0_mb     ckb       s0_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMS0Qn    s0        s0_s      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave, drives the next stage
XMS0Qp    s0        s0_s      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, drives the next stage
XMS0SKn   s0_sf     s0        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMS0SKp   s0_sf     s0        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMS0SFn   s0_sf     ckb       s0_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMS0SFp   s0_sf     ckd       s0_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

XMS1In    s0        ckb       s1_m      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMS1Ip    s0        ckd       s1_m      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMS1Mn    s1_mb     s1_m      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master, dynamic
XMS1Mp    s1_mb     s1_m      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, dynamic
XMS1Sn    s1_mb     ckd       s1_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMS1Sp    s1_mb     ckb       s1_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMS1Qn    s1        s1_s      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave, drives the next stage
XMS1Qp    s1        s1_s      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, drives the next stage
XMS1SKn   s1_sf     s1        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMS1SKp   s1_sf     s1        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMS1SFn   s1_sf     ckb       s1_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMS1SFp   s1_sf     ckd       s1_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

XMS2In    s1        ckb       s2_m      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMS2Ip    s1        ckd       s2_m      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMS2Mn    s2_mb     s2_m      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master, dynamic
XMS2Mp    s2_mb     s2_m      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, dynamic
XMS2Sn    s2_mb     ckd       s2_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMS2Sp    s2_mb     ckb       s2_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMS2Qn    s2        s2_s      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave, drives the next stage
XMS2Qp    s2        s2_s      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, drives the next stage
XMS2SKn   s2_sf     s2        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMS2SKp   s2_sf     s2        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMS2SFn   s2_sf     ckb       s2_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMS2SFp   s2_sf     ckd       s2_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

XMS3In    s2        ckb       s3_m      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMS3Ip    s2        ckd       s3_m      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMS3Mn    s3_mb     s3_m      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master, dynamic
XMS3Mp    s3_mb     s3_m      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, dynamic
XMS3Sn    s3_mb     ckd       s3_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMS3Sp    s3_mb     ckb       s3_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMS3Qn    s3        s3_s      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave, drives the next stage
XMS3Qp    s3        s3_s      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, drives the next stage
XMS3SKn   s3_sf     s3        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMS3SKp   s3_sf     s3        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMS3SFn   s3_sf     ckb       s3_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMS3SFp   s3_sf     ckd       s3_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

* ------------------------------------------------------------------------------
* Output register, loaded while ld is high
* ------------------------------------------------------------------------------
XMW0Ln    s3        ld        w0        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ load path
XMW0Lp    s3        ldb       w0        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ load path
XMW0Hn    q0        ldb       w0        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ hold path
XMW0Hp    q0        ld        w0        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ hold path
XMQ0In    w0        ckb       q0_m      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMQ0Ip    w0        ckd       q0_m      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMQ0Mn    q0_mb     q0_m      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master, dynamic
XMQ0Mp    q0_mb     q0_m      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, dynamic
XMQ0Sn    q0_mb     ckd       q0_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMQ0Sp    q0_mb     ckb       q0_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMQ0Qn    q0        q0_s      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave, drives the next stage
XMQ0Qp    q0        q0_s      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, drives the next stage
XMQ0SKn   q0_sf     q0        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMQ0SKp   q0_sf     q0        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMQ0SFn   q0_sf     ckb       q0_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMQ0SFp   q0_sf     ckd       q0_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

XMW1Ln    s2        ld        w1        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ load path
XMW1Lp    s2        ldb       w1        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ load path
XMW1Hn    q1        ldb       w1        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ hold path
XMW1Hp    q1        ld        w1        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ hold path
XMQ1In    w1        ckb       q1_m      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMQ1Ip    w1        ckd       q1_m      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMQ1Mn    q1_mb     q1_m      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master, dynamic
XMQ1Mp    q1_mb     q1_m      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, dynamic
XMQ1Sn    q1_mb     ckd       q1_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMQ1Sp    q1_mb     ckb       q1_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMQ1Qn    q1        q1_s      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave, drives the next stage
XMQ1Qp    q1        q1_s      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, drives the next stage
XMQ1SKn   q1_sf     q1        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMQ1SKp   q1_sf     q1        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMQ1SFn   q1_sf     ckb       q1_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMQ1SFp   q1_sf     ckd       q1_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

XMW2Ln    s1        ld        w2        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ load path
XMW2Lp    s1        ldb       w2        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ load path
XMW2Hn    q2        ldb       w2        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ hold path
XMW2Hp    q2        ld        w2        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ hold path
XMQ2In    w2        ckb       q2_m      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMQ2Ip    w2        ckd       q2_m      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMQ2Mn    q2_mb     q2_m      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master, dynamic
XMQ2Mp    q2_mb     q2_m      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, dynamic
XMQ2Sn    q2_mb     ckd       q2_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMQ2Sp    q2_mb     ckb       q2_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMQ2Qn    q2        q2_s      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave, drives the next stage
XMQ2Qp    q2        q2_s      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, drives the next stage
XMQ2SKn   q2_sf     q2        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMQ2SKp   q2_sf     q2        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMQ2SFn   q2_sf     ckb       q2_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMQ2SFp   q2_sf     ckd       q2_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

XMW3Ln    s0        ld        w3        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ load path
XMW3Lp    s0        ldb       w3        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ load path
XMW3Hn    q3        ldb       w3        vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ hold path
XMW3Hp    q3        ld        w3        vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ hold path
XMQ3In    w3        ckb       q3_m      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master pass, open while ck is low
XMQ3Ip    w3        ckd       q3_m      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master pass, open while ck is low
XMQ3Mn    q3_mb     q3_m      vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ master, dynamic
XMQ3Mp    q3_mb     q3_m      vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ master, dynamic
XMQ3Sn    q3_mb     ckd       q3_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave pass, open while ck is high
XMQ3Sp    q3_mb     ckb       q3_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave pass, open while ck is high
XMQ3Qn    q3        q3_s      vss       vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave, drives the next stage
XMQ3Qp    q3        q3_s      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15        ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ slave, drives the next stage
XMQ3SKn   q3_sf     q3        vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave keeper, weak
XMQ3SKp   q3_sf     q3        vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave keeper, weak
XMQ3SFn   q3_sf     ckb       q3_s      vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ slave feedback
XMQ3SFp   q3_sf     ckd       q3_s      vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ slave feedback

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_dd      dd        vss       2f       $ 20 um of met1
Cw_q0      q0        vss       5f       $ 50 um of met2 to the logic
Cw_q1      q1        vss       5f       $ 50 um of met2 to the logic
Cw_q2      q2        vss       5f       $ 50 um of met2 to the logic
Cw_q3      q3        vss       5f       $ 50 um of met2 to the logic
.ends
