* mpro_stage with a capacitor value that is not a number
.subckt mpro_stage vdd vss inp inn fp fn outp outn sm sf
C1 outp inp 1f
C2 outp outn 1,0f
.ends mpro_stage
