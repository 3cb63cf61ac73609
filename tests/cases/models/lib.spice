* A model library in the kit's layout: sections that include files relative to this one, and
* files that include others relative to themselves (test of spice/model_section).
.lib tt
.param corner_factor=1
.include inc/a.spice
.include "inc/shared.spice"
.endl tt

.lib ss
.param corner_factor=2
.include "inc/shared.spice"
.endl ss
