# zr_clkbuf_16 layout

source [file join [file dirname [file normalize [info script]]] buffer.tcl]

# stages as fingers, nfet and pfet width a finger
buffer zr_clkbuf_16 {4 0.65 1.75} {14 0.745 1.955}
quit -noprompt
