namespace eval hebal::liberty {
    variable supplies {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
    variable levels {VPWR vdd VGND 0 VPB vdd VNB 0}
}

proc hebal::liberty::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "'$value' is not a finite number"
    }
    format %.6g $value
}

proc hebal::liberty::quoted {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# A table as the lines of its group, one row of values a slew.
proc hebal::liberty::table {kind template rows columns indent} {
    set pad [string repeat " " $indent]
    if {[llength $rows] != $columns} {
        error "$kind has [llength $rows] rows, not $columns"
    }
    set lines [list "$pad$kind ($template) \{"]
    set quoted {}
    foreach row $rows {
        if {[llength $row] != $columns} {
            error "$kind has a row of [llength $row] values, not $columns"
        }
        lappend quoted [quoted $row]
    }
    lappend lines "$pad  values ([join $quoted ", \\\n$pad          "]);" "$pad\}"
    return $lines
}

proc hebal::liberty::statetable {inputs rows internal} {
    set entries {}
    foreach {pattern next} $rows {
        set levels [lmap level $pattern {dict get {1 H 0 L - -} $level}]
        lappend entries "[join $levels { }] : - : [dict get {1 H 0 L hold N} $next]"
    }
    return [list "    statetable (\"[join $inputs { }]\", \"$internal\") \{" \
        "      table : \"[join $entries ", \\\n               "]\";" "    \}"]
}

proc hebal::liberty::cell {cell slews loads} {
    variable supplies
    set size [llength $slews]
    set name [dict get $cell name]
    set output [dict get $cell output]
    set inputs [dict keys [dict get $cell inputs]]
    set lines [list "  cell ($name) \{" "    area : [number [dict get $cell area]];" \
        "    cell_leakage_power : [number [dict get $cell cell_leakage]];"]

    # leakage
    foreach state [dict get $cell leakage] {
        lappend lines "    leakage_power () \{"

        # The one state of a cell without inputs has no condition, so its group has no when.
        if {[dict get $state when] ne ""} {
            lappend lines "      when : \"[dict get $state when]\";"
        }
        lappend lines "      value : [number [dict get $state value]];" "      related_pg_pin : VPWR;" "    \}"
    }

    # supplies
    foreach supply [dict get $cell supplies] {
        if {![dict exists $supplies $supply]} {
            error "$name: no supply type for $supply"
        }
        lappend lines "    pg_pin ($supply) \{" "      pg_type : [dict get $supplies $supply];" \
            "      voltage_name : $supply;" "    \}"
    }

    # state
    if {[dict exists $cell statetable]} {
        lappend lines {*}[statetable $inputs [dict get $cell statetable] IQ]
    }

    # inputs
    foreach pin $inputs {
        set figures [dict get $cell inputs $pin]
        set note [format "switching %s fF" [number [dict get $figures switching]]]
        if {[dict exists $figures holding]} {
            append note [format ", holding %s fF" [number [dict get $figures holding]]]
        }
        lappend lines "    pin ($pin) \{" "      /* charge over swing: $note */" "      direction : input;" \
            "      capacitance : [number [dict get $figures capacitance]];" \
            "      rise_capacitance : [number [dict get $figures rise]];" \
            "      fall_capacitance : [number [dict get $figures fall]];" \
            "      related_power_pin : VPWR;" "      related_ground_pin : VGND;" "    \}"
    }

    # output
    lappend lines "    pin ($output) \{" "      direction : output;"
    if {[dict exists $cell statetable]} {
        lappend lines "      internal_node : \"IQ\";" "      state_function : \"IQ\";"
    } else {
        lappend lines "      function : \"[dict get $cell function]\";"
    }
    lappend lines "      max_capacitance : [number [lindex $loads end]];" \
        "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"
    foreach group [dict get $cell timing] {
        set when [dict get $group when]
        lappend lines "      timing () \{" "        related_pin : \"[dict get $group related]\";" \
            "        timing_sense : [dict get $group sense];" "        timing_type : combinational;"
        if {$when ne ""} {
            lappend lines "        when : \"$when\";" "        sdf_cond : \"$when\";"
        }
        foreach edge {rise fall} {
            if {[dict exists $group edges $edge]} {
                lappend lines {*}[table cell_$edge delay_template [dict get $group edges $edge delay] $size 8] \
                    {*}[table ${edge}_transition delay_template [dict get $group edges $edge transition] $size 8]
            }
        }
        lappend lines "      \}" "      internal_power () \{" "        related_pin : \"[dict get $group related]\";"
        if {$when ne ""} {
            lappend lines "        when : \"$when\";"
        }
        foreach edge {rise fall} {
            if {[dict exists $group edges $edge]} {
                lappend lines {*}[table ${edge}_power energy_template [dict get $group edges $edge energy] $size 8]
            }
        }
        lappend lines "      \}"
    }
    lappend lines "    \}" "  \}"
    return $lines
}

# The text of a library. conditions holds the corner's process, vdd, temp, slews (ns) and
# loads (fF).
proc hebal::liberty::library {name conditions cells} {
    variable levels
    set vdd [dict get $conditions vdd]
    set slews [dict get $conditions slews]
    set loads [dict get $conditions loads]
    if {[llength $slews] != [llength $loads]} {
        error "the tables need as many slews as loads"
    }
    set lines [list "library ($name) \{" "  delay_model : table_lookup;" "  technology (cmos);" \
        "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" "  current_unit : \"1mA\";" \
        "  pulling_resistance_unit : \"1kohm\";" "  leakage_power_unit : \"1pW\";" \
        "  capacitive_load_unit (1, ff);"]
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : 50;" "  output_threshold_pct_$edge : 50;" \
            "  slew_lower_threshold_pct_$edge : 20;" "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "  slew_derate_from_library : 1;" "  default_max_transition : [number [lindex $slews end]];" \
        "  nom_process : 1;" "  nom_voltage : [number $vdd];" "  nom_temperature : [number [dict get $conditions temp]];"
    dict for {supply level} $levels {
        lappend lines "  voltage_map ($supply, [number [expr {$level eq "vdd" ? $vdd : $level}]]);"
    }
    lappend lines "  operating_conditions ($name) \{" "    process : 1;" "    voltage : [number $vdd];" \
        "    temperature : [number [dict get $conditions temp]];" "  \}" \
        "  default_operating_conditions : $name;" \
        "  lu_table_template (delay_template) \{" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 ([quoted $slews]);" \
        "    index_2 ([quoted $loads]);" "  \}" \
        "  power_lut_template (energy_template) \{" "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 ([quoted $slews]);" \
        "    index_2 ([quoted $loads]);" "  \}"
    foreach cell $cells {
        lappend lines {*}[cell $cell $slews $loads]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# reader

# The statements of a Liberty text as a list of {group TYPE ARGUMENTS STATEMENTS},
# {attribute NAME VALUE} and {complex NAME ARGUMENTS}, with quotes taken off.
proc hebal::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set position 0
    foreach span [regexp -all -indices -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+} $text] {
        lassign $span first last
        if {[string trim [string range $text $position $first-1]] ne ""} {
            error "Liberty does not parse near '[string range $text $position $position+30]'"
        }
        set position [expr {$last + 1}]
        set token [string range $text $first $last]
        if {[string index $token 0] eq "\""} {
            lappend tokens [list string [string range $token 1 end-1]]
        } elseif {[string length $token] == 1 && [string first $token "()\{\}:;,"] >= 0} {
            lappend tokens [list mark $token]
        } else {
            lappend tokens [list word $token]
        }
    }
    if {[string trim [string range $text $position end]] ne ""} {
        error "Liberty does not parse near '[string range $text $position $position+30]'"
    }
    set index 0
    set statements [statements $tokens index]
    if {$index != [llength $tokens]} {
        error "Liberty has an unmatched '\}'"
    }
    return $statements
}

proc hebal::liberty::mark {token character} {
    expr {[lindex $token 0] eq "mark" && [lindex $token 1] eq $character}
}

proc hebal::liberty::statements {tokens indexName} {
    upvar $indexName index
    set result {}
    while {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] kind value
        if {$kind eq "mark" && $value eq "\}"} {
            return $result
        }
        if {$kind ne "word"} {
            error "Liberty has '$value' where a name belongs"
        }
        set name $value
        incr index
        lassign [lindex $tokens $index] kind value
        if {$kind eq "mark" && $value eq ":"} {
            incr index
            set words {}
            while {$index < [llength $tokens] && ![mark [lindex $tokens $index] ";"]} {
                lappend words [lindex $tokens $index 1]
                incr index
            }
            if {$index >= [llength $tokens]} {
                error "Liberty attribute $name has no ';'"
            }
            incr index
            lappend result [list attribute $name [join $words " "]]
        } elseif {$kind eq "mark" && $value eq "("} {
            incr index
            set arguments {}
            while {$index < [llength $tokens] && ![mark [lindex $tokens $index] ")"]} {
                lassign [lindex $tokens $index] kind value
                if {$kind ne "mark" || $value ne ","} {
                    lappend arguments $value
                }
                incr index
            }
            if {$index >= [llength $tokens]} {
                error "Liberty statement $name has no ')'"
            }
            incr index
            set next [lindex $tokens $index]
            if {[mark $next "\{"]} {
                incr index
                set body [statements $tokens index]
                if {![mark [lindex $tokens $index] "\}"]} {
                    error "Liberty group $name has no '\}'"
                }
                incr index
                lappend result [list group $name $arguments $body]
            } elseif {[mark $next ";"]} {
                incr index
                lappend result [list complex $name $arguments]
            } else {
                error "Liberty statement $name ($arguments) ends in neither '\{' nor ';'"
            }
        } else {
            error "Liberty name $name is followed by '$value'"
        }
    }
    return $result
}

# the groups of a type among statements, each as {ARGUMENTS STATEMENTS}
proc hebal::liberty::groups {statements type} {
    set result {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $type} {
            lappend result [lrange $statement 2 3]
        }
    }
    return $result
}

proc hebal::liberty::attribute {statements name} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    error "no attribute $name"
}

proc hebal::liberty::complex {statements name} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    error "no $name"
}

proc hebal::liberty::numbers {text} {
    set values [split [string map {" " ""} $text] ,]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' in '$text' is not a number"
        }
    }
    return $values
}

# A table group with the index values of its template, as a dict of index_1, index_2 and
# values (one list a row).
proc hebal::liberty::read_table {library table} {
    lassign $table arguments statements
    set template [lindex $arguments 0]
    set found {}
    foreach kind {lu_table_template power_lut_template} {
        foreach group [groups $library $kind] {
            if {[lindex $group 0 0] eq $template} {
                set found [lindex $group 1]
            }
        }
    }
    if {$found eq ""} {
        error "no table template $template"
    }
    set result [dict create index_1 [numbers [lindex [complex $found index_1] 0]] \
        index_2 [numbers [lindex [complex $found index_2] 0]]]
    set rows [lmap row [complex $statements values] {numbers $row}]
    if {[llength $rows] != [llength [dict get $result index_1]]} {
        error "a table of template $template has [llength $rows] rows, not [llength [dict get $result index_1]]"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $result index_2]]} {
            error "a table of template $template has a row of [llength $row] values"
        }
    }
    dict set result values $rows
    return $result
}

# The library group of a file, as {ARGUMENTS STATEMENTS}.
proc hebal::liberty::load {path} {
    if {[catch {open $path r} channel]} {
        error "no Liberty at $path"
    }
    set text [read $channel]
    close $channel
    if {[catch {parse $text} statements]} {
        error "$path: $statements"
    }
    set libraries [groups $statements library]
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, not one"
    }
    return [lindex $libraries 0]
}
