* phase_frontend: generated from design/sizes.toml by `python -m sizing.netlist --cell phase_frontend`.
* Do not edit; run `make netlists` instead.

.SUBCKT preamp
+ inp inn outp outn bias en vdd vss 
* No parameters

xm1_0
+ outn inp tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm1_1
+ outn inp tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm1_2
+ outn inp tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm1_3
+ outn inp tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm1_4
+ outn inp tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm1_5
+ outn inp tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm2_0
+ outp inn tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm2_1
+ outp inn tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm2_2
+ outp inn tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm2_3
+ outp inn tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm2_4
+ outp inn tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xm2_5
+ outp inn tail vss 
+ sky130_fd_pr__nfet_01v8
+ w='2' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xml1
+ outn outn vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='2' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xml2
+ outp outp vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='2' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmt_0
+ tail bias sink vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmt_1
+ tail bias sink vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmt_2
+ tail bias sink vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmt_3
+ tail bias sink vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xms_0
+ sink en vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xms_1
+ sink en vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT inv
+ a y vdd vss 
* No parameters

xmn
+ y a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmp
+ y a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT latch
+ inp inn clk outp outn vdd vss 
* No parameters

xmt_0
+ tail clk vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmt_1
+ tail clk vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmi1_0
+ xn inp tail vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmi1_1
+ xn inp tail vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmi2_0
+ xp inn tail vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmi2_1
+ xp inn tail vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1' l='1' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmp1
+ outn outp xn vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmp2
+ outp outn xp vdd 
+ sky130_fd_pr__pfet_01v8
+ w='1' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmn1
+ outn outp vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmn2
+ outp outn vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.3' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmr1
+ outn clk vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmr2
+ outp clk vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmr3
+ xn clk vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmr4
+ xp clk vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT nand2
+ a b y vdd vss 
* No parameters

xmna
+ y a mid vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnb
+ mid b vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpa
+ y a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpb
+ y b vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT nor2
+ a b y vdd vss 
* No parameters

xmna
+ y a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnb
+ y b vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpa
+ mid a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpb
+ y b mid vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT comparator
+ INP INN CLK EN IBIAS OUTP OUTN VDD VSS 
* No parameters

xmb
+ IBIAS IBIAS VSS VSS 
+ sky130_fd_pr__nfet_01v8
+ w='1' l='2' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xpre
+ INP INN pap pan IBIAS EN VDD VSS 
+ preamp
* No parameters


xclk_inv
+ CLK clkb VDD VSS 
+ inv
* No parameters


xlat
+ pap pan CLK latp latn VDD VSS 
+ latch
* No parameters


xsetb_nand
+ latp clkb setb VDD VSS 
+ nand2
* No parameters


xset_inv
+ setb set_ VDD VSS 
+ inv
* No parameters


xresetb_nand
+ latn clkb resetb VDD VSS 
+ nand2
* No parameters


xreset_inv
+ resetb reset VDD VSS 
+ inv
* No parameters


xnorp
+ reset OUTN OUTP VDD VSS 
+ nor2
* No parameters


xnorn
+ set_ OUTP OUTN VDD VSS 
+ nor2
* No parameters


.ENDS

.SUBCKT cdac_inv
+ a y vdd vss 
* No parameters

xmn
+ y a vss vss 
+ sky130_fd_pr__nfet_01v8
+ w='0.42' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmp
+ y a vdd vdd 
+ sky130_fd_pr__pfet_01v8
+ w='0.84' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT cdac
+ IP IN QP QN VCM SEL_1_VCM SEL_1_IPOS SEL_1_INEG SEL_1_QPOS SEL_1_QNEG SEL_2_VCM SEL_2_IPOS SEL_2_INEG SEL_2_QPOS SEL_2_QNEG SEL_3_VCM SEL_3_IPOS SEL_3_INEG SEL_3_QPOS SEL_3_QNEG SEL_4_VCM SEL_4_IPOS SEL_4_INEG SEL_4_QPOS SEL_4_QNEG RST TOPP TOPN VDD VSS 
* No parameters

xcp1_0
+ TOPP bot_p1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp1_1
+ TOPP bot_p1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp1_2
+ TOPP bot_p1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp1_3
+ TOPP bot_p1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn1_0
+ TOPN bot_n1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn1_1
+ TOPN bot_n1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn1_2
+ TOPN bot_n1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn1_3
+ TOPN bot_n1 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp2_0
+ TOPP bot_p2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp2_1
+ TOPP bot_p2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp2_2
+ TOPP bot_p2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp2_3
+ TOPP bot_p2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn2_0
+ TOPN bot_n2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn2_1
+ TOPN bot_n2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn2_2
+ TOPN bot_n2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn2_3
+ TOPN bot_n2 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp3_0
+ TOPP bot_p3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp3_1
+ TOPP bot_p3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp3_2
+ TOPP bot_p3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp3_3
+ TOPP bot_p3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp3_4
+ TOPP bot_p3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp3_5
+ TOPP bot_p3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn3_0
+ TOPN bot_n3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn3_1
+ TOPN bot_n3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn3_2
+ TOPN bot_n3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn3_3
+ TOPN bot_n3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn3_4
+ TOPN bot_n3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn3_5
+ TOPN bot_n3 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp4_0
+ TOPP bot_p4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp4_1
+ TOPP bot_p4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp4_2
+ TOPP bot_p4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp4_3
+ TOPP bot_p4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp4_4
+ TOPP bot_p4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcp4_5
+ TOPP bot_p4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn4_0
+ TOPN bot_n4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn4_1
+ TOPN bot_n4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn4_2
+ TOPN bot_n4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn4_3
+ TOPN bot_n4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn4_4
+ TOPN bot_n4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xcn4_5
+ TOPN bot_n4 
+ sky130_fd_pr__cap_mim_m3_1
+ w='2' l='2' mf='1' 

xinv_1_vcm
+ SEL_1_VCM sel_1_vcm_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_1_vcm
+ bot_p1 SEL_1_VCM VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_1_vcm
+ bot_p1 sel_1_vcm_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_1_vcm
+ bot_n1 SEL_1_VCM VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_1_vcm
+ bot_n1 sel_1_vcm_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_1_ipos
+ SEL_1_IPOS sel_1_ipos_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_1_ipos
+ bot_p1 SEL_1_IPOS IP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_1_ipos
+ bot_p1 sel_1_ipos_b IP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_1_ipos
+ bot_n1 SEL_1_IPOS IN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_1_ipos
+ bot_n1 sel_1_ipos_b IN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_1_ineg
+ SEL_1_INEG sel_1_ineg_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_1_ineg
+ bot_p1 SEL_1_INEG IN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_1_ineg
+ bot_p1 sel_1_ineg_b IN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_1_ineg
+ bot_n1 SEL_1_INEG IP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_1_ineg
+ bot_n1 sel_1_ineg_b IP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_1_qpos
+ SEL_1_QPOS sel_1_qpos_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_1_qpos
+ bot_p1 SEL_1_QPOS QP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_1_qpos
+ bot_p1 sel_1_qpos_b QP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_1_qpos
+ bot_n1 SEL_1_QPOS QN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_1_qpos
+ bot_n1 sel_1_qpos_b QN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_1_qneg
+ SEL_1_QNEG sel_1_qneg_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_1_qneg
+ bot_p1 SEL_1_QNEG QN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_1_qneg
+ bot_p1 sel_1_qneg_b QN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_1_qneg
+ bot_n1 SEL_1_QNEG QP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_1_qneg
+ bot_n1 sel_1_qneg_b QP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_2_vcm
+ SEL_2_VCM sel_2_vcm_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_2_vcm
+ bot_p2 SEL_2_VCM VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_2_vcm
+ bot_p2 sel_2_vcm_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_2_vcm
+ bot_n2 SEL_2_VCM VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_2_vcm
+ bot_n2 sel_2_vcm_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_2_ipos
+ SEL_2_IPOS sel_2_ipos_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_2_ipos
+ bot_p2 SEL_2_IPOS IP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_2_ipos
+ bot_p2 sel_2_ipos_b IP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_2_ipos
+ bot_n2 SEL_2_IPOS IN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_2_ipos
+ bot_n2 sel_2_ipos_b IN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_2_ineg
+ SEL_2_INEG sel_2_ineg_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_2_ineg
+ bot_p2 SEL_2_INEG IN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_2_ineg
+ bot_p2 sel_2_ineg_b IN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_2_ineg
+ bot_n2 SEL_2_INEG IP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_2_ineg
+ bot_n2 sel_2_ineg_b IP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_2_qpos
+ SEL_2_QPOS sel_2_qpos_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_2_qpos
+ bot_p2 SEL_2_QPOS QP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_2_qpos
+ bot_p2 sel_2_qpos_b QP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_2_qpos
+ bot_n2 SEL_2_QPOS QN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_2_qpos
+ bot_n2 sel_2_qpos_b QN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_2_qneg
+ SEL_2_QNEG sel_2_qneg_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_2_qneg
+ bot_p2 SEL_2_QNEG QN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_2_qneg
+ bot_p2 sel_2_qneg_b QN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_2_qneg
+ bot_n2 SEL_2_QNEG QP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.68' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_2_qneg
+ bot_n2 sel_2_qneg_b QP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.68' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_3_vcm
+ SEL_3_VCM sel_3_vcm_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_3_vcm
+ bot_p3 SEL_3_VCM VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_3_vcm
+ bot_p3 sel_3_vcm_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_3_vcm
+ bot_n3 SEL_3_VCM VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_3_vcm
+ bot_n3 sel_3_vcm_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_3_ipos
+ SEL_3_IPOS sel_3_ipos_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_3_ipos
+ bot_p3 SEL_3_IPOS IP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_3_ipos
+ bot_p3 sel_3_ipos_b IP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_3_ipos
+ bot_n3 SEL_3_IPOS IN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_3_ipos
+ bot_n3 sel_3_ipos_b IN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_3_ineg
+ SEL_3_INEG sel_3_ineg_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_3_ineg
+ bot_p3 SEL_3_INEG IN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_3_ineg
+ bot_p3 sel_3_ineg_b IN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_3_ineg
+ bot_n3 SEL_3_INEG IP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_3_ineg
+ bot_n3 sel_3_ineg_b IP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_3_qpos
+ SEL_3_QPOS sel_3_qpos_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_3_qpos
+ bot_p3 SEL_3_QPOS QP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_3_qpos
+ bot_p3 sel_3_qpos_b QP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_3_qpos
+ bot_n3 SEL_3_QPOS QN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_3_qpos
+ bot_n3 sel_3_qpos_b QN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_3_qneg
+ SEL_3_QNEG sel_3_qneg_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_3_qneg
+ bot_p3 SEL_3_QNEG QN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_3_qneg
+ bot_p3 sel_3_qneg_b QN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_3_qneg
+ bot_n3 SEL_3_QNEG QP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_3_qneg
+ bot_n3 sel_3_qneg_b QP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_4_vcm
+ SEL_4_VCM sel_4_vcm_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_4_vcm
+ bot_p4 SEL_4_VCM VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_4_vcm
+ bot_p4 sel_4_vcm_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_4_vcm
+ bot_n4 SEL_4_VCM VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_4_vcm
+ bot_n4 sel_4_vcm_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_4_ipos
+ SEL_4_IPOS sel_4_ipos_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_4_ipos
+ bot_p4 SEL_4_IPOS IP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_4_ipos
+ bot_p4 sel_4_ipos_b IP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_4_ipos
+ bot_n4 SEL_4_IPOS IN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_4_ipos
+ bot_n4 sel_4_ipos_b IN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_4_ineg
+ SEL_4_INEG sel_4_ineg_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_4_ineg
+ bot_p4 SEL_4_INEG IN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_4_ineg
+ bot_p4 sel_4_ineg_b IN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_4_ineg
+ bot_n4 SEL_4_INEG IP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_4_ineg
+ bot_n4 sel_4_ineg_b IP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_4_qpos
+ SEL_4_QPOS sel_4_qpos_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_4_qpos
+ bot_p4 SEL_4_QPOS QP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_4_qpos
+ bot_p4 sel_4_qpos_b QP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_4_qpos
+ bot_n4 SEL_4_QPOS QN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_4_qpos
+ bot_n4 sel_4_qpos_b QN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_4_qneg
+ SEL_4_QNEG sel_4_qneg_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_4_qneg
+ bot_p4 SEL_4_QNEG QN VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_4_qneg
+ bot_p4 sel_4_qneg_b QN VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_4_qneg
+ bot_n4 SEL_4_QNEG QP VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='2.52' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_4_qneg
+ bot_n4 sel_4_qneg_b QP VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='2.52' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xinv_rst
+ RST rst_b VDD VSS 
+ cdac_inv
* No parameters


xmnp_rst
+ TOPP RST VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpp_rst
+ TOPP rst_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.5' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmnn_rst
+ TOPN RST VCM VSS 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='1.5' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

xmpn_rst
+ TOPN rst_b VCM VDD 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='1.5' l='0.35' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 

.ENDS

.SUBCKT phase_frontend
+ IP IN QP QN VCM SEL_1_VCM SEL_1_IPOS SEL_1_INEG SEL_1_QPOS SEL_1_QNEG SEL_2_VCM SEL_2_IPOS SEL_2_INEG SEL_2_QPOS SEL_2_QNEG SEL_3_VCM SEL_3_IPOS SEL_3_INEG SEL_3_QPOS SEL_3_QNEG SEL_4_VCM SEL_4_IPOS SEL_4_INEG SEL_4_QPOS SEL_4_QNEG RST CLK EN IBIAS OUTP OUTN VDD VSS 
* No parameters

xcomparator
+ TOPP TOPN CLK EN IBIAS OUTP OUTN VDD VSS 
+ comparator
* No parameters


xcdac
+ IP IN QP QN VCM SEL_1_VCM SEL_1_IPOS SEL_1_INEG SEL_1_QPOS SEL_1_QNEG SEL_2_VCM SEL_2_IPOS SEL_2_INEG SEL_2_QPOS SEL_2_QNEG SEL_3_VCM SEL_3_IPOS SEL_3_INEG SEL_3_QPOS SEL_3_QNEG SEL_4_VCM SEL_4_IPOS SEL_4_INEG SEL_4_QPOS SEL_4_QNEG RST TOPP TOPN VDD VSS 
+ cdac
* No parameters


.ENDS

