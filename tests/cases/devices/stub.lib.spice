* Model library for the stand-in ngspice, which reads no models
.lib tt
.endl tt

.lib ss
.endl ss
