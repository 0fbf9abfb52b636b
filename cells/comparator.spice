.subckt comparator VDD VSS INP INN STROBE Q

* INPUT PAIR AND TAIL
XMTAIL TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow is fine in a 100 ns strobe, long L for low leakage
XMINP DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2 for offset
XMINN DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMINP

* LATCH
XMNP OUTN OUTP DP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.3 for matching
XMNN OUTP OUTN DN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPP OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L=0.3 for matching
XMPN OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26

* RESET
XMRP OUTN STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMRN OUTP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRDP DP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRDN DN STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BUFFERS
XBUFN OUTN VSS VSS VDD VDD SET sky130_fd_sc_hd__inv_1
XBUFP OUTP VSS VSS VDD VDD RESET sky130_fd_sc_hd__inv_1

* SR LATCH
XHOLDQ RESET QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nor2_1
XHOLDQB SET Q VSS VSS VDD VDD QB sky130_fd_sc_hd__nor2_1

* WIRE LOADS
COUTN OUTN VSS 1f $ estimate
COUTP OUTP VSS 1f $ estimate

.ends comparator
