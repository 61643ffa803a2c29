proc give_up {message} {
    puts "writer proof failed: $message"
    exit 2
}

# INPUTS
foreach name {WRITER_PROOF_MAG WRITER_PROOF_GDS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        give_up "$name is not set"
    }
}
set mag_path $::env(WRITER_PROOF_MAG)
set gds_path $::env(WRITER_PROOF_GDS)
set cell [file rootname [file tail $mag_path]]
if {![file readable $mag_path]} {
    give_up "cannot read $mag_path"
}

# LOAD
if {[catch {load $mag_path} message]} {
    give_up "load $mag_path failed: $message"
}
if {[lindex [cellname list self] 0] ne $cell} {
    give_up "loaded [cellname list self], expected $cell"
}

# WRITE
file delete -force $gds_path
if {[catch {gds write $gds_path} message]} {
    give_up "gds write failed: $message"
}
if {![file exists $gds_path] || [file size $gds_path] == 0} {
    give_up "Magic wrote no GDS to $gds_path"
}
puts "writer proof: wrote $gds_path"
quit -noprompt
