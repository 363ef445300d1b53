# The lattice fit of a top-code response.
source [file join $root benches lattice_fit.tcl]

# A known lattice with gamma 1 % large, its gain and an offset comes back as it was made,
# both ways round of the nominal code, and a slow residue is left over, not fitted.
test fit_recovers_a_known_lattice {
    foreach {code scale alpha gain offset} {63 1.01 0.74 0.99 2e-4 56 0.985 0.76 1.01 -1e-4} {
        set beta [expr {$code / 64.0}]
        set h [::fit::bandpass [expr {1.0 - $scale * (1.0 - $beta)}] $alpha 64]
        set measured [lmap v $h {expr {$gain * $v + $offset}}]
        lassign [::fit::lattice $measured $beta 0.75] k a g c rms
        check_close $k $scale 2e-4 "code $code gamma scale"
        check_close $a $alpha 2e-4 "code $code alpha"
        check_close $g $gain 1e-3 "code $code gain"
        check_close $c $offset 1e-5 "code $code offset"
        check {$rms < 1e-5} "code $code residue $rms"
    }
    set h [::fit::bandpass [expr {1.0 - 1.0 / 64}] 0.75 64]
    set i 0
    set measured [lmap v $h {expr {$v + 1e-3 * sin(0.05 * [incr i])}}]
    lassign [::fit::lattice $measured [expr {63 / 64.0}] 0.75] k a g c rms
    check {$rms > 1e-4} "a slow residue fitted away: $rms"
}

test fit_of_a_flat_response_fails {
    check_error {::fit::linear {0.5 0.0 0.0 0.0} {0.5 0.1 0.1 0.1}} {MEASURE INVALID} {flat}
}

# The command reads a top-code case: the exact lattice of code 0 has a scale of 1 and reads
# the same centre both ways.
test fit_reads_a_run {
    set dir [scratch fit_run]
    ::cases::impulse $dir/wave.txt 0.0 0.75 20 64
    set out [exec tclsh [file join $::root benches lattice_fit.tcl] $dir/wave.txt 0 12 20 0.1]
    check {[regexp {gamma scale 1\.0000, alpha 0\.7500, gain 1\.0000} $out]} $out
    check {[regexp {centre of the fitted lattice \+0\.000 %, DTFT peak [+-]0\.0} $out]} $out
    check {[catch {exec tclsh [file join $::root benches lattice_fit.tcl] $dir/missing.txt 0 12 20 0.1} err]} "missing file read"
}
