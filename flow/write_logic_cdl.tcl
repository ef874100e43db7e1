# CDL netlist of the routed logic, paths and port order from the environment
set odb $::env(CDL_ODB)
set masters $::env(CDL_MASTERS)
set output $::env(CDL_OUT)
set ports $::env(CDL_PORTS)

read_db $odb
set block [ord::get_db_block]
set design [$block getName]
set raw $output.raw
write_cdl -masters $masters $raw

set handle [open $raw]
set text [read $handle]
close $handle
file delete $raw

# continuation lines joined, so that each statement is one line
regsub -all {\n\+} $text { } text

# Bus bits are written as count\[3\], and ngspice reads a bracket as the start
# of a vector. The bits become plain names (count_3_), so the bus delimiter
# line is dropped too.
set text [string map {\\[ _ \\] _} $text]

set lines {}
set found 0
foreach line [split $text "\n"] {
    if {[string match {\*.BUSDELIMITER*} $line]} {
        continue
    }
    set words [regexp -inline -all {\S+} $line]
    if {[string toupper [lindex $words 0]] eq ".SUBCKT" && [lindex $words 1] eq $design} {
        set written [lsort -dictionary [string tolower [lrange $words 2 end]]]
        set wanted [lsort -dictionary [string tolower $ports]]
        if {$written ne $wanted} {
            error "write_logic_cdl: $design has ports [lrange $words 2 end], not $ports"
        }
        set line ".SUBCKT $design $ports"
        incr found
    }
    lappend lines $line
}
if {$found != 1} {
    error "write_logic_cdl: $found subcircuits $design in the CDL"
}

set handle [open $output w]
puts -nonewline $handle [join $lines "\n"]
close $handle
puts "write_logic_cdl: $output, $design [llength [regexp -all -inline -line {^X} $text]] instances"
