* TAP: written by make cdl (laneslice.cdl) from the cell table
.SUBCKT TAP VDD VSS VNW VSUB
*.PININFO VDD:B VSS:B VNW:B VSUB:B
.ENDS
