* bias stand-in: fixed bias voltages
.subckt bias VDD VSS VBN VBN3 VBP3 VBD
Vbn VBN VSS 0.45
Vbn3 VBN3 VSS 0.45
Vbp3 VBP3 VSS 0.2
Vbd VBD VSS 0.45
.ends bias
