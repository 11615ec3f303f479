* ideal RCs slower than the characteriser's usual settling time of 1 ns at a negligible load: 0.3 ns settles to
* 1 % in 1.4 ns, and 1 ns needs 4.6 ns
.subckt RC_300P A Y VDD VSS
R1 A Y 30k
C1 Y VSS 10f
.ends RC_300P

.subckt RC_1N A Y VDD VSS
R1 A Y 100k
C1 Y VSS 10f
.ends RC_1N
