* Supplies through 1 Ohm, VSS and VSSH returned separately
VDDS vdds 0 {vdd}
RDD vdds vdd 1
VDDDS vddds 0 {vddd}
RDDD vddds vddd 1
RSS vss 0 1
RSSH vssh 0 1
