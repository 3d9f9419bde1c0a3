* conveyor: hand-sized class-AB current conveyor of the plan's input path, for the conveyor study
* Sizes are parameters so that the study can vary one at a time. The devices of one group share
* a finger: drive_n (M2 and its NMOS copies), drive_p (M3 and its PMOS copies), each cascoded by
* cascode_factor times as many low-VT fingers on one gate line per type (VCN, VCP).
.param tail_fingers=32 pair_w=4 pair_fingers=2 pair_l=1
.param load_w=4 load_l=1 load_cascode_l=0.5 mirror_w=4 mirror_l=0.5 mirror_fingers=2
.param control_n_fingers=8 control_p_fingers=8
.param drive_n_w=1 drive_n_fingers=4 drive_p_w=2 drive_p_fingers=4 drive_l=0.5 cascode_factor=8
.param feed_w=4 feed_fingers=4 feed_l=2
.param catch_w=4 catch_fingers=1 sense_w=10.86 sense_l=0.5 cascode_line_l=16 ota_cascode_l=16
.param compensation_x=300f compensation_y=300f

.subckt conveyor VDD VSS VIN A BP BN IBIAS FB

* bias: IBIAS into eight fingers of 2/4 um, 250 nA a finger; PB is the PMOS line
XMBI1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8
XMBI2 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4
XMBI3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=4

* OTA: lvt pair, wide-swing cascoded lvt PMOS mirrors, NMOS mirror cascoded from VCO
XMO3 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W={2*tail_fingers} L=4 nf={tail_fingers}
XMO1 D1 VIN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W={pair_w*pair_fingers} L={pair_l} nf={pair_fingers}
XMO2 D2 FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W={pair_w*pair_fingers} L={pair_l} nf={pair_fingers}
XMO4 N4 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W={2*load_w} L={load_l} nf=2
XMO4C D1 VCO N4 VDD sky130_fd_pr__pfet_01v8_lvt W={2*load_w} L={load_cascode_l} nf=2
XMO5 N5 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W={2*load_w} L={load_l} nf=2
XMO5C D2 VCO N5 VDD sky130_fd_pr__pfet_01v8_lvt W={2*load_w} L={load_cascode_l} nf=2
XMO6 N6 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W={2*load_w} L={load_l} nf=2
XMO6C Y VCO N6 VDD sky130_fd_pr__pfet_01v8_lvt W={2*load_w} L={load_cascode_l} nf=2
XMO7 N7 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W={2*load_w} L={load_l} nf=2
XMO7C D8 VCO N7 VDD sky130_fd_pr__pfet_01v8_lvt W={2*load_w} L={load_cascode_l} nf=2
XMO8C D8 VCNO N8 VSS sky130_fd_pr__nfet_01v8 W={mirror_w*mirror_fingers} L={mirror_l} nf={mirror_fingers}
XMO8 N8 D8 VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w*mirror_fingers} L={mirror_l} nf={mirror_fingers}
XMO9C X VCNO N9 VSS sky130_fd_pr__nfet_01v8 W={mirror_w*mirror_fingers} L={mirror_l} nf={mirror_fingers}
XMO9 N9 D8 VSS VSS sky130_fd_pr__nfet_01v8 W={mirror_w*mirror_fingers} L={mirror_l} nf={mirror_fingers}
XMO10 VCO VCO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 nf=1
XMBI6 VCO IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMO11 VCNO VCNO VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L={ota_cascode_l} nf=1
XMBI9 VCNO PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1

* control pair from Y to X, and its replica stacks: cascoded replicas of M2 and M3 on one unit each
XMC1 Y VBN X VSS sky130_fd_pr__nfet_01v8 W={control_n_fingers} L=1 nf={control_n_fingers}
XMC2 X VBP Y VDD sky130_fd_pr__pfet_01v8_lvt W={2*control_p_fingers} L=0.5 nf={control_p_fingers}
XMBI4 VBN PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XMC4 VBN VBN S3 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XMC3C S3 VCN N3 VSS sky130_fd_pr__nfet_01v8_lvt W={drive_n_w*cascode_factor} L={drive_l} nf={cascode_factor}
XMC3 N3 S3 VSS VSS sky130_fd_pr__nfet_01v8 W={drive_n_w} L={drive_l} nf=1
XMBI5 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMC6 VBP VBP S5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1
XMC5C S5 VCP P5 VDD sky130_fd_pr__pfet_01v8_lvt W={drive_p_w*cascode_factor} L={drive_l} nf={cascode_factor}
XMC5 P5 S5 VDD VDD sky130_fd_pr__pfet_01v8 W={drive_p_w} L={drive_l} nf=1

* cascode gate lines of the drive and its copies
XMBI7 VCN PB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
XMCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L={cascode_line_l} nf=1
XMBI8 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1
XMCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L={cascode_line_l} nf=1

* drive of node A
XM2 N2 X VSS VSS sky130_fd_pr__nfet_01v8 W={drive_n_w*drive_n_fingers} L={drive_l} nf={drive_n_fingers}
XM2C A VCN N2 VSS sky130_fd_pr__nfet_01v8_lvt W={drive_n_w*drive_n_fingers*cascode_factor} L={drive_l} nf={drive_n_fingers*cascode_factor}
XM3 P3 Y VDD VDD sky130_fd_pr__pfet_01v8 W={drive_p_w*drive_p_fingers} L={drive_l} nf={drive_p_fingers}
XM3C A VCP P3 VDD sky130_fd_pr__pfet_01v8_lvt W={drive_p_w*drive_p_fingers*cascode_factor} L={drive_l} nf={drive_p_fingers*cascode_factor}

* positive feed: M6P sources a copy of M3 into BP, M6N sinks a copy of M2
XM6P P6 Y VDD VDD sky130_fd_pr__pfet_01v8 W={drive_p_w*drive_p_fingers} L={drive_l} nf={drive_p_fingers}
XM6PC BP VCP P6 VDD sky130_fd_pr__pfet_01v8_lvt W={drive_p_w*drive_p_fingers*cascode_factor} L={drive_l} nf={drive_p_fingers*cascode_factor}
XM6N N6N X VSS VSS sky130_fd_pr__nfet_01v8 W={drive_n_w*drive_n_fingers} L={drive_l} nf={drive_n_fingers}
XM6NC BP VCN N6N VSS sky130_fd_pr__nfet_01v8_lvt W={drive_n_w*drive_n_fingers*cascode_factor} L={drive_l} nf={drive_n_fingers*cascode_factor}

* negative feed: M2's copy M7N sources into BN through M8/M9, M3's copy M7P sinks from it through M10/M11,
* both mirrors cascoded on the same gate lines, each diode's gate on its cascode's drain
XM7N N7N X VSS VSS sky130_fd_pr__nfet_01v8 W={drive_n_w*drive_n_fingers} L={drive_l} nf={drive_n_fingers}
XM7NC D9 VCN N7N VSS sky130_fd_pr__nfet_01v8_lvt W={drive_n_w*drive_n_fingers*cascode_factor} L={drive_l} nf={drive_n_fingers*cascode_factor}
XM8 P8 D9 VDD VDD sky130_fd_pr__pfet_01v8 W={feed_w*feed_fingers} L={feed_l} nf={feed_fingers}
XM8C D9 VCP P8 VDD sky130_fd_pr__pfet_01v8_lvt W={feed_w*feed_fingers} L={drive_l} nf={feed_fingers}
XM9 P9 D9 VDD VDD sky130_fd_pr__pfet_01v8 W={feed_w*feed_fingers} L={feed_l} nf={feed_fingers}
XM9C BN VCP P9 VDD sky130_fd_pr__pfet_01v8_lvt W={feed_w*feed_fingers} L={drive_l} nf={feed_fingers}
XM7P P7 Y VDD VDD sky130_fd_pr__pfet_01v8 W={drive_p_w*drive_p_fingers} L={drive_l} nf={drive_p_fingers}
XM7PC D11 VCP P7 VDD sky130_fd_pr__pfet_01v8_lvt W={drive_p_w*drive_p_fingers*cascode_factor} L={drive_l} nf={drive_p_fingers*cascode_factor}
XM10 N10 D11 VSS VSS sky130_fd_pr__nfet_01v8 W={feed_w*feed_fingers} L={feed_l} nf={feed_fingers}
XM10C D11 VCN N10 VSS sky130_fd_pr__nfet_01v8_lvt W={feed_w*feed_fingers} L={drive_l} nf={feed_fingers}
XM11 N11 D11 VSS VSS sky130_fd_pr__nfet_01v8 W={feed_w*feed_fingers} L={feed_l} nf={feed_fingers}
XM11C BN VCN N11 VSS sky130_fd_pr__nfet_01v8_lvt W={feed_w*feed_fingers} L={drive_l} nf={feed_fingers}

* compensation from A to each gate line, MIM capacitors of the kit at 2 fF/um2
XCX A X sky130_fd_pr__cap_mim_m3_1 W={sqrt(compensation_x/2f)} L={sqrt(compensation_x/2f)}
XCY A Y sky130_fd_pr__cap_mim_m3_1 W={sqrt(compensation_y/2f)} L={sqrt(compensation_y/2f)}

* catches as the engine draws them today
XMK1 VDD G1 BP VSS sky130_fd_pr__nfet_01v8 W={catch_w*catch_fingers} L=0.5 nf={catch_fingers}
XMKA1 G1 BP VSS VSS sky130_fd_pr__nfet_01v8_lvt W={sense_w} L={sense_l} nf=2
XMKL1 G1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1
XMK2 VDD G2 BN VSS sky130_fd_pr__nfet_01v8 W={catch_w*catch_fingers} L=0.5 nf={catch_fingers}
XMKA2 G2 BN VSS VSS sky130_fd_pr__nfet_01v8_lvt W={sense_w} L={sense_l} nf=2
XMKL2 G2 PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=8 nf=1
.ends conveyor
