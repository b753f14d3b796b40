* bench photodiode
* junction from PD to VSS with a photocurrent source
.subckt photodiode PD VSS iph=1n
DPD PD VSS dpv
IPH VSS PD {iph}
.model dpv d (is=2.6e-14 n=1 xti=3 eg=1.0 cjo=30f rs=100 tnom=27)
.ends photodiode
