# Whole-circuit deck of the model bench: the regulate deck at code 7, written
# out for one corner from the sign-off header and cell netlist

namespace eval model_deck {}

proc model_deck::read_text {path} {
    if {![file readable $path]} {
        error "model_deck: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Subcircuits that a netlist defines
proc model_deck::subcircuits {text} {
    return [lmap {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {string tolower $name}]
}

# A deck with every relative .include written in place, as ngspice would
# read it. Absolute includes (the kit's) stay as they are, and so does a
# file whose first subcircuit the cell netlist already holds: that cell
# comes from the netlist, extracted where it is drawn.
proc model_deck::flatten {path {known {}} {depth 0}} {
    if {$depth > 8} {
        error "model_deck: includes nest deeper than 8 at $path"
    }
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split [model_deck::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]
                && [file pathtype $name] ne "absolute"} {
            set included [file join $folder $name]
            set first [lindex [model_deck::subcircuits [model_deck::read_text $included]] 0]
            if {$first ne "" && $first in $known} {
                lappend lines "* $name: $first comes from the cell netlist"
                continue
            }
            lappend lines "* from $name"
            lappend lines [model_deck::flatten $included $known [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# The corner's parameter lines of the sign-off header, which must come after
# the deck's own defaults to win
proc model_deck::corner_params {header} {
    set found {}
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            lappend found [string trim $line]
        }
    }
    if {![llength $found]} {
        error "model_deck: the header sets no parameters"
    }
    return $found
}

# Trim code read back from the controller's outputs once the run has ended,
# so that the bench can print the code that calibration reached
proc model_deck::trim_readout {} {
    return {let trim_code = 0
let bit = 0
while bit < 6
  let level = v(trim$&bit)[length(time) - 1]
  if level > vddl_half
    let trim_code = trim_code + 2 ^ bit
  end
  let bit = bit + 1
end
echo "trim_code = $&trim_code"}
}

# Run deck: header, cells, the flattened deck with the controller's path made
# absolute and the trim read back, then the corner's parameters and code 7
proc model_deck::deck {header_path netlist_path deck_path vvp} {
    set header [model_deck::read_text $header_path]
    set known [model_deck::subcircuits [model_deck::read_text $netlist_path]]
    set body [split [model_deck::flatten $deck_path $known] \n]
    set body [lrange $body 1 end]
    set text {}
    set seen_control 0
    set seen_end 0
    foreach line $body {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            set seen_end 1
            break
        }
        if {[string first {$ROOT/build/rtl/armquant_ctrl.vvp} $line] >= 0} {
            set line [string map [list {$ROOT/build/rtl/armquant_ctrl.vvp} $vvp] $line]
        } elseif {[string first {$ROOT} $line] >= 0} {
            error "model_deck: an unknown \$ROOT path: $line"
        }
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            set seen_control 1
        }
        if {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            if {!$seen_control} {
                error "model_deck: .endc without .control"
            }
            lappend text [model_deck::trim_readout]
        }
        lappend text $line
    }
    if {!$seen_control || !$seen_end} {
        error "model_deck: $deck_path has no control section or no .end"
    }
    set params [model_deck::corner_params $header]
    return [join [list "Armquant model bench, whole circuit at code 7" \
        ".include \"$header_path\"" ".include \"$netlist_path\"" \
        {*}$text {*}$params ".param code=7" \
        ".csparam vddl_half={vddl / 2}" \
        ".save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)" \
        ".end" ""] \n]
}
