# Global derate factors of an SDC file as the derate report lines. Where rise
# and fall or clock and data paths differ, the weakest factor is given: the
# highest early one and the lowest late one. A factor never set is 1.
proc sdc_derates { path } {
  foreach side {early late} {
    foreach kind {cell net} {
      foreach edge {rise fall} {
        foreach type {clock data} {
          set factor($side,$kind,$edge,$type) 1.0
        }
      }
    }
  }

  set file [open $path r]
  foreach line [split [read $file] "\n"] {
    if { ![regexp {^set_timing_derate\s} $line] } {
      continue
    }
    set sides {}
    set kinds {}
    set edges {}
    set types {}
    set values {}
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
      switch -- $word {
        -early { lappend sides early }
        -late { lappend sides late }
        -cell_delay { lappend kinds cell }
        -net_delay { lappend kinds net }
        -cell_check { lappend kinds check }
        -rise { lappend edges rise }
        -fall { lappend edges fall }
        -clock { lappend types clock }
        -data { lappend types data }
        default { lappend values $word }
      }
    }
    # a factor on named objects is not a global one
    if { [llength $values] != 1 } {
      continue
    }
    if { $sides eq {} } { set sides {early late} }
    if { $kinds eq {} } { set kinds {cell net} }
    if { $edges eq {} } { set edges {rise fall} }
    if { $types eq {} } { set types {clock data} }
    foreach side $sides {
      foreach kind $kinds {
        foreach edge $edges {
          foreach type $types {
            set factor($side,$kind,$edge,$type) [lindex $values 0]
          }
        }
      }
    }
  }
  close $file

  set lines {}
  foreach side {early late} {
    set words [list derate $side]
    foreach kind {cell net} {
      set weakest {}
      foreach edge {rise fall} {
        foreach type {clock data} {
          set value $factor($side,$kind,$edge,$type)
          if { $weakest eq {}
               || ($side eq "early" && $value > $weakest)
               || ($side eq "late" && $value < $weakest) } {
            set weakest $value
          }
        }
      }
      lappend words $kind [format "%.4f" $weakest]
    }
    lappend lines [join $words]
  }
  return $lines
}

