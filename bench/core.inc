* ==============================================================================
* core.inc -- blocks, coils and top level of the tripler
* ==============================================================================
.include design/riolt_bias.spice
.include design/riolt_pushpush.spice
.include design/riolt_inject.spice
.include design/riolt_osc.spice
.include design/riolt_trim.spice
.include design/riolt_buffer.spice
.include design/coils.spice
.include design/riolt.spice
