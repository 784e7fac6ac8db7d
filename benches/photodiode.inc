* Photodiode, bench-only junction charge, 30 fF at 1.1 V of reverse bias
* A kit diode of this area leaks more than the pixel's own devices, so only its charge is modelled.
cpd pix vss q='48f*0.7/0.5*(pow(1+v(pix,vss)/0.7,0.5)-1)'
