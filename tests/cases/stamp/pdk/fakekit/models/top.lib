* Fake model library with two sections
.lib tt
.param corner_factor=1
.include "corner/typical.spice"
.endl tt

.LIB ss
.param corner_factor=1.2
  .include corner/slow.spice
.ENDL ss
