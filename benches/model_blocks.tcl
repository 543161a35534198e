# Model parameters from block runs at this corner.

source [file join [pwd] benches simulate.tcl]
source [file join [pwd] benches blocks.tcl]
model_parameters
