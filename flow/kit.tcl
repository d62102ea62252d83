#!/usr/bin/env tclsh
# Stop at once, naming the kit, unless PDK is ihp-sg13g2 and it is installed under PDK_ROOT.
source [file join [file dirname [info script]] common.tcl]
puts "kit: [flow::require_kit]"
