* Stand-in for colnotch_core: plain capacitors and ideal switches, with the core's ports and nets.
* couple (across G on side p), direct (inp straight into s1p) and plate (every stray to ground)
* are parameters of the test's header.

.subckt colnotch_core vdd vss inp inn vcm vcmi s1p s1n o1p o1n s2p s2n o2p o2n p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n hold hold_n
.model capbench_switch sw vt=0.9 vh=0.1 ron=200 roff=1e13

* unswitched
CD_P s1p o1p 10p
CD_N s1n o1n 10p
CB_P s2p o2p 12p
CB_N s2n o2n 12p
CI_P s2p inp 6p
CI_N s2n inn 6p

* switched, top plate first
CG_P g_right_p g_left_p 50f
CG_N g_right_n g_left_n 50f
CC_P c_right_p c_left_p 1.2p
CC_N c_right_n c_left_n 1.2p
CA_P a_right_p a_left_p 51f
CA_N a_right_n a_left_n 51f
CE_P e_right_p e_left_p 169f
CE_N e_right_n e_left_n 169f

* left plates: signal on p2d, vcm on p1d
SG_P_SIGNAL g_left_p inp p2d vss capbench_switch
SG_N_SIGNAL g_left_n inn p2d vss capbench_switch
SC_P_SIGNAL c_left_p o2p p2d vss capbench_switch
SC_N_SIGNAL c_left_n o2n p2d vss capbench_switch
SA_P_SIGNAL a_left_p o1p p2d vss capbench_switch
SA_N_SIGNAL a_left_n o1n p2d vss capbench_switch
SE_P_SIGNAL e_left_p o2p p2d vss capbench_switch
SE_N_SIGNAL e_left_n o2n p2d vss capbench_switch
SG_P_RESET g_left_p vcm p1d vss capbench_switch
SG_N_RESET g_left_n vcm p1d vss capbench_switch
SC_P_RESET c_left_p vcm p1d vss capbench_switch
SC_N_RESET c_left_n vcm p1d vss capbench_switch
SA_P_RESET a_left_p vcm p1d vss capbench_switch
SA_N_RESET a_left_n vcm p1d vss capbench_switch
SE_P_RESET e_left_p vcm p1d vss capbench_switch
SE_N_RESET e_left_n vcm p1d vss capbench_switch

* right plates: node on its phase, vcmi on the other
SG_P_NODE g_right_p s1p p1 vss capbench_switch
SG_N_NODE g_right_n s1n p1 vss capbench_switch
SC_P_NODE c_right_p s1p p1 vss capbench_switch
SC_N_NODE c_right_n s1n p1 vss capbench_switch
SA_P_NODE a_right_p s2p p2 vss capbench_switch
SA_N_NODE a_right_n s2n p2 vss capbench_switch
SE_P_NODE e_right_p s2p p2 vss capbench_switch
SE_N_NODE e_right_n s2n p2 vss capbench_switch
SG_P_BIAS g_right_p vcmi p2 vss capbench_switch
SG_N_BIAS g_right_n vcmi p2 vss capbench_switch
SC_P_BIAS c_right_p vcmi p2 vss capbench_switch
SC_N_BIAS c_right_n vcmi p2 vss capbench_switch
SA_P_BIAS a_right_p vcmi p1 vss capbench_switch
SA_N_BIAS a_right_n vcmi p1 vss capbench_switch
SE_P_BIAS e_right_p vcmi p1 vss capbench_switch
SE_N_BIAS e_right_n vcmi p1 vss capbench_switch

* strays to ground: bottom plates, top plates, summing nodes
CSG_P_LEFT g_left_p 0 {plate}
CSG_N_LEFT g_left_n 0 {plate}
CSC_P_LEFT c_left_p 0 {plate}
CSC_N_LEFT c_left_n 0 {plate}
CSA_P_LEFT a_left_p 0 {plate}
CSA_N_LEFT a_left_n 0 {plate}
CSE_P_LEFT e_left_p 0 {plate}
CSE_N_LEFT e_left_n 0 {plate}
CSG_P_RIGHT g_right_p 0 {plate/10}
CSG_N_RIGHT g_right_n 0 {plate/10}
CSC_P_RIGHT c_right_p 0 {plate/10}
CSC_N_RIGHT c_right_n 0 {plate/10}
CSA_P_RIGHT a_right_p 0 {plate/10}
CSA_N_RIGHT a_right_n 0 {plate/10}
CSE_P_RIGHT e_right_p 0 {plate/10}
CSE_N_RIGHT e_right_n 0 {plate/10}
CS1P s1p 0 {plate/2}
CS1N s1n 0 {plate/2}
CS2P s2p 0 {plate/2}
CS2N s2n 0 {plate/2}

* coupling
CCOUPLE g_left_p g_right_p {couple}
CDIRECT inp s1p {direct}

.ends colnotch_core
