* TAVIS threshold test: model library with an empty tt section
.lib tt
.endl tt
