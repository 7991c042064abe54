.subckt div23_cmos clk p mod_in out mod_out vddd vssd
* clock inverter
xc1 clkb clk vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four gates and four feedback gates of load
xc2 clkb clk vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four gates and four feedback gates of load

* next state, not(out or p and mod_out)
xs1 s_stack1 out vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
xs2 q_next p s_stack1 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
xs3 q_next mod_out s_stack1 vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up
xs4 q_next out vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the master gate
xs5 q_next p s_stack2 vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the master gate
xs6 s_stack2 mod_out vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the master gate

* next modulus, mod_in and out
xn1 m_nand mod_in vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one inverter
xn2 m_nand out vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one inverter
xn3 m_nand mod_in n_stack vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mod_in is the late input
xn4 n_stack out vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high pull-down
xn5 m_next m_nand vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the master gate
xn6 m_next m_nand vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the master gate

* state flop, master open while clk is low
* The feedback of each latch is clocked off while its gate is open, so the gates need not overdrive a keeper.
xa1 q_next clkb q_master vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ no keeper to overdrive
xa2 q_next clk q_master vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ no keeper to overdrive
xa3 q_masterb q_master vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the slave gate
xa4 q_masterb q_master vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ drives the slave gate
xa5 a_stack1 q_masterb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xa6 q_master clkb a_stack1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xa7 q_master clk a_stack2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xa8 a_stack2 q_masterb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xa9 q_masterb clk q_slave vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gated by clk itself, so out rises without waiting for clkb
xa10 q_masterb clkb q_slave vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no keeper to overdrive
xa11 out q_slave vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the next cell clock
xa12 out q_slave vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next cell clock
xa13 a_stack3 out vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xa14 q_slave clk a_stack3 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xa15 q_slave clkb a_stack4 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xa16 a_stack4 out vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only

* modulus flop
xb1 m_next clkb m_master vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ no keeper to overdrive
xb2 m_next clk m_master vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ no keeper to overdrive
xb3 m_masterb m_master vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the slave gate
xb4 m_masterb m_master vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ drives the slave gate
xb5 b_stack1 m_masterb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xb6 m_master clkb b_stack1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xb7 m_master clk b_stack2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xb8 b_stack2 m_masterb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xb9 m_masterb clk m_slave vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mod_out path is the critical one
xb10 m_masterb clkb m_slave vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mod_out path is the critical one
xb11 mod_out m_slave vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ mod_out crosses to the faster cell
xb12 mod_out m_slave vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mod_out crosses to the faster cell
xb13 b_stack3 mod_out vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xb14 m_slave clk b_stack3 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xb15 m_slave clkb b_stack4 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only
xb16 b_stack4 mod_out vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds only

cw_clkb clkb vssd 1f $ wire estimate
cw_q_next q_next vssd 0.5f $ wire estimate
cw_m_nand m_nand vssd 0.5f $ wire estimate
cw_m_next m_next vssd 0.5f $ wire estimate
cw_q_master q_master vssd 0.5f $ wire estimate
cw_q_masterb q_masterb vssd 0.5f $ wire estimate
cw_q_slave q_slave vssd 0.5f $ wire estimate
cw_m_master m_master vssd 0.5f $ wire estimate
cw_m_masterb m_masterb vssd 0.5f $ wire estimate
cw_m_slave m_slave vssd 0.5f $ wire estimate
.ends div23_cmos
