* Model library whose typical section includes a file that is not there
.lib tt
.include missing_models.spice
.endl tt
