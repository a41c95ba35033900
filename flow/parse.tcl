namespace eval flow {}

# Each reader raises an error that names the file and what is missing, so that a report that is
# absent, cut short or garbled never reads as zero.

proc flow::read_text {file} {
  if {![file readable $file]} {
    error "$file is missing"
  }
  set channel [open $file r]
  set text [read $channel]
  close $channel
  return $text
}

# SECTIONS OF A CORNER REPORT
# flow/report.tcl starts each section with a line "## NAME" and ends the report with "## end".
proc flow::sections {file} {
  set sections [dict create]
  set name ""
  foreach line [split [flow::read_text $file] "\n"] {
    if {[regexp {^## (\S+)\s*$} $line -> heading]} {
      set name $heading
      dict set sections $name {}
      continue
    }
    if {$name ne ""} {
      dict lappend sections $name $line
    }
  }
  if {![dict exists $sections end]} {
    error "$file ends before its last section"
  }
  return $sections
}

proc flow::section {sections name file} {
  if {![dict exists $sections $name]} {
    error "$file has no section $name"
  }
  return [dict get $sections $name]
}

# One line of a section that must match exactly once.
proc flow::single {lines pattern what file} {
  set found {}
  foreach line $lines {
    if {[regexp $pattern $line -> value]} {
      lappend found $value
    }
  }
  if {[llength $found] != 1} {
    error "$file: expected one line of $what, found [llength $found]"
  }
  return [lindex $found 0]
}

proc flow::number {value what file} {
  if {![string is double -strict $value]} {
    error "$file: $what is not a number ($value)"
  }
  return $value
}

# CORNER REPORT
# Returns corner, setup_ns, hold_ns, borrow_left_ns, electrical (slew, capacitance and fanout
# violators), antenna (net and pin violations), power_uw and leakage_uw for one report of
# flow/report.tcl.
proc flow::corner_report {file} {
  set sections [flow::sections $file]

  set lines [flow::section $sections corner $file]
  set corner [flow::single $lines {^corner (\S+)$} "corner" $file]

  set lines [flow::section $sections setup $file]
  set setup [flow::single $lines {^worst slack max (\S+)$} "worst setup slack" $file]
  set setup [flow::number $setup "worst setup slack" $file]

  set lines [flow::section $sections hold $file]
  set hold [flow::single $lines {^worst slack min (\S+)$} "worst hold slack" $file]
  set hold [flow::number $hold "worst hold slack" $file]

  # Each violator is a line ending in (VIOLATED); the counts of slew and capacitance must agree.
  set lines [flow::section $sections electrical $file]
  set violators 0
  foreach line $lines {
    if {[regexp {\(VIOLATED\)\s*$} $line]} {
      incr violators
    }
  }
  set slew [flow::single $lines {^max slew violations (\S+)$} "slew violations" $file]
  set capacitance [flow::single $lines {^max capacitance violations (\S+)$} "capacitance violations" $file]
  foreach value [list $slew $capacitance] {
    if {![string is integer -strict $value]} {
      error "$file: violation count is not an integer ($value)"
    }
  }
  if {$violators < $slew + $capacitance} {
    error "$file: $violators violators listed against $slew slew and $capacitance capacitance violations"
  }

  # The least unused borrow of any latch, or none where no latch borrows
  set lines [flow::section $sections borrow $file]
  set limits {}
  set borrowed {}
  foreach line $lines {
    if {[regexp {^max time borrow\s+(\S+)$} $line -> value]} {
      lappend limits [flow::number $value "max time borrow" $file]
    } elseif {[regexp {^actual time borrow\s+(\S+)$} $line -> value]} {
      lappend borrowed [flow::number $value "actual time borrow" $file]
    }
  }
  if {[llength $limits] != [llength $borrowed]} {
    error "$file: [llength $limits] borrow limits against [llength $borrowed] borrows"
  }
  set borrow_left {}
  foreach limit $limits value $borrowed {
    set left [expr {$limit - $value}]
    if {$borrow_left eq {} || $left < $borrow_left} {
      set borrow_left $left
    }
  }

  set lines [flow::section $sections antenna $file]
  set nets [flow::single $lines {ANT-0002\] Found (\d+) net violations} "antenna net violations" $file]
  set pins [flow::single $lines {ANT-0001\] Found (\d+) pin violations} "antenna pin violations" $file]

  set lines [flow::section $sections placement $file]
  flow::single $lines {^placement (legal)$} "legal placement" $file

  # Total line of report_power: internal, switching, leakage and total, in watts
  set lines [flow::section $sections power $file]
  set total [flow::single $lines {^Total\s+(\S+\s+\S+\s+\S+\s+\S+)\s+\S+%$} "total power" $file]
  lassign $total internal switching leakage sum
  foreach value [list $internal $switching $leakage $sum] {
    flow::number $value "total power" $file
  }
  if {abs($internal + $switching + $leakage - $sum) > 1e-3 * abs($sum) + 1e-12} {
    error "$file: the parts of the total power do not add up to $sum"
  }

  return [dict create corner $corner setup_ns $setup hold_ns $hold borrow_left_ns $borrow_left \
    electrical $violators antenna [expr {$nets + $pins}] power_uw [expr {1e6 * $sum}] \
    leakage_uw [expr {1e6 * $leakage}]]
}

# DETAILED ROUTE
# The router's last count in its log must equal the markers in its report.
proc flow::route_drc {log report} {
  set counts [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)\.} [flow::read_text $log]]
  if {[llength $counts] == 0} {
    error "$log has no count of violations from the detailed router"
  }
  set count [lindex $counts end]
  set markers [regexp -all -line {^violation type:} [flow::read_text $report]]
  if {$markers != $count} {
    error "$report lists $markers violations where $log counts $count"
  }
  return $count
}

# KLAYOUT DRC
# Returns layout and density counts from a KLayout report database. Rules on global density and
# on coverage over 800 um windows of a chip are density rules, which the chip's fill meets.
proc flow::klayout_drc {file} {
  set text [flow::read_text $file]
  if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
    error "$file is not a whole KLayout report database"
  }
  if {![regexp {<categories>(.*?)</categories>\s*<cells>} $text -> categories]} {
    error "$file has no rule list"
  }
  set density {}
  foreach {-> name description} [regexp -all -inline \
      {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $categories] {
    if {[regexp -nocase {global \S+ density|chip area} $description]} {
      lappend density $name
    }
  }
  set items ""
  if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
    error "$file has no item list"
  }
  set layout 0
  set density_count 0
  foreach {-> rule} [regexp -all -inline {<category>'?([^<']*)'?</category>} $items] {
    if {$rule in $density} {
      incr density_count
    } else {
      incr layout
    }
  }
  return [dict create layout $layout density $density_count]
}
