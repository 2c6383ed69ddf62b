source [file join [file dirname [info script]] place_taps.tcl]
source [file join [file dirname [info script]] place_dco.tcl]
