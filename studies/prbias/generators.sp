* candidate A, the chosen generator: replica elements from VCM, n+ junctions to VSS
.subckt lna_prbias VDD VSS VCM VPR
xreplica VPR VPR VCM VCM sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xjunction VPR VSS VPR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
.ends

* candidate A with three and with six junction nfets to four replicas
.subckt prbias_three VDD VSS VCM VPR
xreplica VPR VPR VCM VCM sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xjunction VPR VSS VPR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
.ends

.subckt prbias_six VDD VSS VCM VPR
xreplica VPR VPR VCM VCM sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xjunction VPR VSS VPR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6
.ends

* candidate B: the same replicas, with the channel leakage of off nfets to VSS
.subckt prbias_off VDD VSS VCM VPR
xreplica VPR VPR VCM VCM sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xleak VPR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
.ends
