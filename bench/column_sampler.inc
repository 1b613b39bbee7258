* One column's sampling network, both sides, as the column ADC's input switches and capacitors
.subckt column_sampler OUTP OUTN VCM SAMPLE SAMPLEB RESET RESETB VDD VSS

* sampling gates
* 1 um devices. At 0.42 um the narrow-width threshold leaves the gate nearly off near VCM at ss and
* 0 C (a 10 mV sample was still 150 uV short after 250 ns).
* The PMOS is 3 um, so the gate has about the same resistance on both sides of a window from +0.4 V
* (the PMOS carries OUTP at 1.1 V, the NMOS OUTN at 0.7 V). With a 1 um PMOS the P side lagged by
* 1.4 to 2.7 ns more, which turned the output's common-mode recovery after each kick into a 4 uV
* differential error at tt.
XSNP OUTP SAMPLE HP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPP OUTP SAMPLEB HP VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSNN OUTN SAMPLE HN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPN OUTN SAMPLEB HN VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset to VCM
* A gate of both devices as well, since an NMOS alone with its source at VCM is barely on at ss and
* 0 C (at 0.42 um, 155 mV of a +225 mV sample was left after the 490 ns of reset).
XRNP HP RESET VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPP HP RESETB VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNN HN RESET VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPN HN RESETB VCM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling capacitors
* 7.755 um sides give 125.0 fF at nominal cap (the group of 16 makes up the 2 pF a side).
XCP HP VSS sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
XCN HN VSS sky130_fd_pr__cap_mim_m3_1 w=7.755 l=7.755
.ends column_sampler
