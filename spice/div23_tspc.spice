.subckt div23_tspc clk p mod_in out mod_out vddd vssd
* state flop, q+ = not(q or p and mod_in and mb)
* clk sits nearest q_pre, so the nodes above it are charged while clk is high.
xq1 q_stack1 p vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ any of p, mod_in and mb low lets q_pre rise
xq4 q_stack1 mod_in vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mod_in gate kept to 2, it loads the static cell's modulus output
xq5 q_stack1 mb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ any of p, mod_in and mb low lets q_pre rise
xq2 q_stack2 q q_stack1 vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three-high stack charges q_pre within half a period at ss
xq3 q_pre clk q_stack2 vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three-high stack charges q_pre within half a period at ss
xq6 q_pre q vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single pull-down
xq7 q_pre p q_stack3 vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high pull-down
xq8 q_stack3 mod_in q_stack4 vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high pull-down
xq9 q_stack4 mb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high pull-down
xq10 q_eval clk vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge within half a period
xq11 q_eval q_pre q_stack5 vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast discharge ahead of the output stage
xq12 q_stack5 clk vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast discharge ahead of the output stage
xq13 q q_eval vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives feedback and output inverter
xq14 q q_eval q_stack6 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kept weaker than xq11 to limit the output glitch
xq15 q_stack6 clk vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kept weaker than xq12 to limit the output glitch

* swallow guard flop, mb+ = not(mod_in and qb and mb)
* mod_in is taken one input period after the output rises, so the path from the second cell gets two periods.
xm1 m_pre clk m_stack1 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high pull-up
xm2 m_stack1 mod_in vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mod_in gate kept small, it loads the slow static cell
xm3 m_stack1 qb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high pull-up
xm4 m_stack1 mb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high pull-up
xm5 m_pre mod_in m_stack2 vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high pull-down
xm6 m_stack2 qb m_stack3 vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high pull-down
xm7 m_stack3 mb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high pull-down
xm8 m_eval clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a period
xm9 m_eval m_pre m_stack4 vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast discharge against the mb glitch
xm10 m_stack4 clk vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast discharge against the mb glitch
xm11 mb m_eval vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives five gates
xm12 mb m_eval m_stack5 vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mb must fall within half a period at ss
xm13 m_stack5 clk vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mb must fall within half a period at ss

* static outputs
xm14 mod_out mb vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the fdiv buffer
xm15 mod_out mb vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the fdiv buffer
xo1 qb q vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first buffer stage, light on q
xo2 qb q vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first buffer stage, light on q
xo3 out qb vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the next cell clock
xo4 out qb vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next cell clock

.ends div23_tspc
