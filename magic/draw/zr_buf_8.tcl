# zr_buf_8 layout

source [file join [file dirname [file normalize [info script]]] buffer.tcl]

# stages as fingers, nfet and pfet width a finger
buffer zr_buf_8 {2 0.65 1.735} {8 0.65 1.645}
quit -noprompt
