* an output shaped as the XNOR2xp5 fall of R ss pin B with A high: a dip past 90% of 0.7 V, an overshoot to 105%,
* then the real fall; the first edge is a plain rise
.subckt GLITCHx1_ASAP7_75t_R VSS VDD A Y
vout y vss pwl(0 0 30p 0 50p 0.7 250p 0.7 256p 0.6 262p 0.735 270p 0.735 290p 0)
.ends
