# Every tool that sources this file names itself in its messages.
proc fail {message} {
  puts stderr "[file rootname [file tail $::argv0]]: $message"
  exit 1
}

proc read_text {file} {
  if {![file readable $file]} {
    fail "$file is missing"
  }
  set channel [open $file r]
  set text [read $channel]
  close $channel
  return $text
}

# KIT PIN ORDER
proc kit_cells {file} {
  set text [regsub -all {\n\+} [read_text $file] " "]
  set cells [dict create]
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
      dict set cells $name [regexp -all -inline {\S+} $pins]
    }
  }
  if {[dict size $cells] == 0} {
    fail "$file holds no subcircuit"
  }
  return $cells
}

# KIT OUTPUT PINS
# The flow leaves the outputs of its clock-tree dummy loads unconnected; an open input is an error.
proc kit_outputs {file} {
  set outputs [dict create]
  set macro ""
  set pin ""
  foreach line [split [read_text $file] "\n"] {
    if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
      dict set outputs $macro {}
    } elseif {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
    } elseif {[regexp {^\s*DIRECTION\s+OUTPUT\s*;} $line] && $macro ne "" && $pin ne ""} {
      dict lappend outputs $macro $pin
    }
  }
  if {[dict size $outputs] == 0} {
    fail "$file holds no cell"
  }
  return $outputs
}

# TOKENS
# Every character outside a comment must belong to a token, so nothing is skipped unread.
proc tokens {text file} {
  regsub -all {//[^\n]*} $text " " text
  regsub -all {/\*.*?\*/} $text " " text
  set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.]}
  set tokens [regexp -all -inline $pattern $text]
  set rest [regsub -all $pattern $text ""]
  if {[string trim $rest] ne ""} {
    fail "$file has text that is not structural Verilog: [string range [string trim $rest] 0 40]"
  }
  return $tokens
}

# PARSER
# A small recursive reader over the token list; position is the index of the next token.
set position 0
set token_list {}
set source_file ""

proc peek {} {
  return [lindex $::token_list $::position]
}

proc next {} {
  if {$::position >= [llength $::token_list]} {
    fail "$::source_file ends inside a statement"
  }
  set token [lindex $::token_list $::position]
  incr ::position
  return $token
}

proc expect {wanted} {
  set token [next]
  if {$token ne $wanted} {
    fail "$::source_file: expected '$wanted', found '$token' at token $::position"
  }
}

proc identifier {} {
  set token [next]
  if {[regexp {^\\(\S+)$} $token -> name]} {
    return $name
  }
  if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
    fail "$::source_file: expected a name, found '$token' at token $::position"
  }
  return $token
}

proc integer {} {
  set token [next]
  if {![string is digit -strict $token]} {
    fail "$::source_file: expected a number, found '$token' at token $::position"
  }
  return $token
}

# A net reference: NAME or NAME[INDEX]. Constants are refused, because the flow ties with cells.
proc net_reference {} {
  if {[regexp {^\d+'} [peek]]} {
    fail "$::source_file: constant [peek] at token $::position; the netlist must use tie cells"
  }
  set name [identifier]
  if {[peek] eq "\["} {
    next
    set index [integer]
    expect "\]"
    return "$name\[$index\]"
  }
  return $name
}

proc parse_netlist {file} {
  set ::source_file $file
  set ::token_list [tokens [read_text $file] $file]
  set ::position 0
  set ports {}
  set widths [dict create]
  set instances {}

  expect module
  set module [identifier]
  expect "("
  while {[peek] ne ")"} {
    lappend ports [identifier]
    if {[peek] eq ","} {
      next
    }
  }
  expect ")"
  expect ";"

  while {[peek] ne "endmodule"} {
    set keyword [peek]
    if {$keyword eq ""} {
      fail "$file has no endmodule"
    }
    if {$keyword in {input output wire}} {
      next
      set range {}
      if {[peek] eq "\["} {
        next
        set high [integer]
        expect ":"
        set low [integer]
        expect "\]"
        set range [list $high $low]
      }
      while 1 {
        set name [identifier]
        if {$keyword ne "wire"} {
          dict set widths $name $range
        }
        if {[peek] eq ","} {
          next
          continue
        }
        expect ";"
        break
      }
      continue
    }
    if {$keyword eq "assign"} {
      fail "$file: assign statements are not supported"
    }
    set cell [identifier]
    set instance [identifier]
    expect "("
    set pins [dict create]
    while {[peek] ne ")"} {
      expect "."
      set pin [identifier]
      expect "("
      if {[peek] eq ")"} {
        fail "$file: pin $pin of $instance is left open"
      }
      dict set pins $pin [net_reference]
      expect ")"
      if {[peek] eq ","} {
        next
      }
    }
    expect ")"
    expect ";"
    lappend instances [list $cell $instance $pins]
  }
  next
  if {$::position != [llength $::token_list]} {
    fail "$file has text after endmodule"
  }

  # Ports, bit by bit, most significant first
  set bits {}
  foreach port $ports {
    if {![dict exists $widths $port]} {
      fail "$file: port $port has no direction"
    }
    set range [dict get $widths $port]
    if {$range eq {}} {
      lappend bits $port
      continue
    }
    lassign $range high low
    set step [expr {$high >= $low ? -1 : 1}]
    for {set bit $high} {1} {incr bit $step} {
      lappend bits "$port\[$bit\]"
      if {$bit == $low} break
    }
  }
  return [list $module $bits $instances]
}

# SPICE NAMES
# Brackets and other marks become underscores. SPICE names ignore case, so two Verilog names that
# meet in one SPICE name stop the conversion, as does a net that would land on a supply.
set spice_names [dict create]

proc spice_name {name kind} {
  set spice [string map {"\[" "_" "\]" ""} $name]
  regsub -all {[^A-Za-z0-9_]} $spice "_" spice
  set key "$kind:[string tolower $spice]"
  if {$kind eq "net" && [string tolower $spice] in {vdd vss 0 gnd}} {
    fail "net $name would be a supply in SPICE"
  }
  if {[dict exists $::spice_names $key] && [dict get $::spice_names $key] ne $name} {
    fail "$name and [dict get $::spice_names $key] are the same $kind name in SPICE ($spice)"
  }
  dict set ::spice_names $key $name
  return $spice
}

