* a: includes b relative to its own folder
.param pa=1
.include "b.spice"
