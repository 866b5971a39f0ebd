* COMPARATOR ON THE DAC'S TOP-PLATE CAPACITANCE
* The far plates stand for the DAC's bottom plates; the top plates are held at
* VCM while RST is high.
.include clock.inc
.param fullscale=0.8 cdac=185f

Cp farp inp {cdac}
Cn farn inn {cdac}
Srp inp vcm rst 0 topreset
Srn inn vcm rst 0 topreset
.model topreset sw vt=0.9 vh=0.1 ron=1k roff=1e13
