#!/usr/bin/env tclsh
# ==============================================================================
# model_bench.tcl  Model parameters from block runs, model against top
# ==============================================================================
# Usage: tclsh scripts/model_bench.tcl model|notch
#
# model  block runs, model at every code, the code nearest 2.000 MHz, the
#        extracted top at that code; prints f0_diff_pct and the model's figures
# notch  the same block runs and model under the run's mismatch sample; prints
#        the model's band-reject depth at its null

set root   [pwd]
source [file join $root scripts model_fit.tcl]
set pi     3.14159265358979
set fcheck 2e6
set wcheck [expr {2 * $pi * $fcheck}]
set ftarget 2e6

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs one deck and returns what it printed; any ngspice error fails.
proc run_ngspice {deck} {
    set log [file rootname $deck].log
    set errors [file rootname $deck].err
    if {[catch {exec ngspice -b $deck > $log 2> $errors}]} {
        fail "ngspice failed on $deck (see $errors)"
    }
    set output [read_file $log]
    foreach pattern {{Error} {error:} {singular matrix} {Timestep too small}} {
        if {[string match -nocase "*$pattern*" "$output[read_file $errors]"]} {
            fail "ngspice reported '$pattern' on $deck (see $errors)"
        }
    }
    return $output
}

# A deck from a template: its title line, then the given lines, then the rest
proc deck_text {template lines} {
    set text [string trimright [read_file $template]]
    set cut [string first "\n" $text]
    return "[string range $text 0 [expr {$cut - 1}]]\n$lines\n[string range $text [expr {$cut + 1}] end]\n"
}

# Value printed as "name = number" in ngspice output
proc printed {output name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> value] || ![string is double -strict $value]} {
        fail "no figure $name in the output"
    }
    return $value
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {model notch}} {
    fail "usage: model_bench.tcl model|notch"
}
set mode [lindex $argv 0]

set dir     [need_env SIGNOFF_DIR]
set header  [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set vdd     [need_env SIGNOFF_VDD]
set osdi    [file join $root build veriloga biquad.osdi]
if {![file exists $osdi]} {
    fail "$osdi is missing (make model)"
}

# ------------------------------------------------------------------------------
# Extracted core: capacitor units, resistor networks, wiring
# ------------------------------------------------------------------------------
if {[catch {model_fit::core_parts [read_file $netlist]} parts]} {
    fail "$parts in $netlist"
}

set passives ""
append passives "\n* Passives of the extracted core\n"
append passives "vagp   agp  0  {vdd/2}\n"
foreach {name starts} {r1 {c} r2 {x1 xs1} r3 {x2 xs2} rlead {lead}} {
    set elements [model_fit::network [dict get $parts resistors] $starts]
    if {[llength $elements] == 0} {
        fail "no resistor from [join $starts /] in the extracted core"
    }
    set count 0
    foreach element $elements {
        set renamed {}
        foreach node [lrange $element 0 2] {
            if {$node in $starts} {
                lappend renamed ${name}_start
            } elseif {$node eq "vag"} {
                lappend renamed agp
            } elseif {$node eq "vss"} {
                lappend renamed 0
            } else {
                lappend renamed ${name}_$node
            }
        }
        append passives "x${name}_[incr count] [join $renamed] [join [lrange $element 3 end]]\n"
    }
    append passives "v${name} ${name}_start agp dc 10m\n"
}
foreach {name node} {c1 c1_top c2 c2_top} {
    set units [dict get $parts $name]
    set count 0
    foreach unit $units {
        append passives "x${name}_[incr count] $node agp [join $unit]\n"
    }
    append passives "v${name} $node agp dc 0 ac 1\n"
}
foreach {parameter nets} {cw_a {a} cw_b {b} cw_c {c} cw_x1 {x1 xs1} cw_x2 {x2 xs2} cw_lead {lead}} {
    set model($parameter) [model_fit::wiring $parts $nets]
}

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
# Every code gets a run with both Z nodes driven, which gives each OTA's gm,
# and the DAC's currents. A few codes also get runs with the Y inputs driven
# (conveyors), the O nodes driven and a current into each X node (ports).
set probes {
    A vx1 v(x1)     A ix1 i(vamx1)  A iz1 i(vz1)  A ibr i(vambr)  A iy1 i(vy11)
    A vx2 v(x2)     A ix2 i(vamx2)  A iz2 i(vz2)  A iy2 i(vy12)
    A ic1 i(vc1)    A ic2 i(vc2)
    B io1 i(vo1)    B ibp i(vambp)  B iz1p i(vz1)
    B io2 i(vo2)    B ilp i(vamlp)  B iz2p i(vz2)
    C io1p i(vo1)   C io2p i(vo2)
    D vx1d v(x1)    D ix1d i(vamx1) D vx2d v(x2)  D ix2d i(vamx2)
}
set drives {
    A {vy11 vy12}
    B {vz1 vz2}
    C {vo1 vo2}
    D {ix1 ix2}
}
set sources {vy11 vy12 vz1 vz2 vo1 vo2 ix1 ix2}

proc small_signal {code runs} {
    global probes drives sources
    set control "alter vcode dc = $code\n"
    foreach {run driven} $drives {
        if {$run ni $runs} {
            continue
        }
        foreach source $sources {
            set level [expr {$source in $driven ? 1 : 0}]
            append control "alter @$source\[acmag\] = $level\n"
        }
        append control "ac lin 3 20k 2meg\n"
        set line "BLOCK $code $run"
        foreach {probe_run name vector} $probes {
            if {$probe_run ne $run} {
                continue
            }
            append control "let t = $vector\n"
            foreach index {0 2} {
                # a device's operating-point value is one number
                set point [expr {[string index $vector 0] eq "@" ? "t" : "t\[$index\]"}]
                append control "let ${name}_r$index = real($point)\n"
                append control "let ${name}_i$index = imag($point)\n"
                append line " ${name}_r$index=\$&${name}_r$index ${name}_i$index=\$&${name}_i$index"
            }
        }
        append control "echo \"$line\"\n"
        append control "destroy all\n"
    }
    return $control
}

# Full output current of each OTA, from its Z node 0.3 V either side of vag
proc swing_runs {code} {
    set control "alter vcode dc = $code\n"
    foreach {label level} {high 0.3 low -0.3} {
        append control "alter vz1 dc = $level\nalter vz2 dc = $level\nop\n"
        append control "let o1 = i(vo1)\nlet o2 = i(vo2)\nlet b2 = i(vamib2)\n"
        append control "echo \"SWING $code $label \$&o1 \$&o2 \$&b2\"\n"
        append control "destroy all\n"
    }
    append control "alter vz1 dc = 0\nalter vz2 dc = 0\n"
    return $control
}

proc block_run {name control} {
    global root dir header netlist passives
    set deck [file join $dir $name.sp]
    write_file $deck "[string trimright [read_file [file join $root bench model blocks.sp]]]
.include $header
.include $netlist
$passives
.options klu
.control
set num_threads=1
$control.endc
.end
"
    return [run_ngspice $deck]
}

array set block {}
proc read_blocks {output} {
    global block
    foreach line [split $output "\n"] {
        if {[regexp {^SWING (\d+) (\w+) (\S+) (\S+) (\S+)$} $line -> code label o1 o2 b2]} {
            foreach value [list $o1 $o2 $b2] {
                if {![string is double -strict $value]} {
                    fail "unread swing at code $code"
                }
            }
            set block($code,swing_$label) [list $o1 $o2 $b2]
            continue
        }
        if {![regexp {^BLOCK (\d+) ([ABCD]) (.*)$} $line -> code run pairs]} {
            continue
        }
        foreach pair $pairs {
            if {![regexp {^(\w+)=(\S+)$} $pair -> name value] || ![string is double -strict $value]} {
                fail "unread block value '$pair' at code $code"
            }
            set block($code,$name) $value
        }
    }
}

set sample_codes {0 31 63}
set control "op\n"
foreach name {r1 r2 r3 rlead} {
    append control "let ${name}_ohm = 10m / abs(i(v${name}))\n"
    append control "echo \"PASSIVE $name \$&${name}_ohm\"\n"
}
for {set code 0} {$code < 64} {incr code} {
    if {$code in $sample_codes} {
        append control [small_signal $code {A B C D}]
    } else {
        append control [small_signal $code {B}]
    }
}
set output [block_run blocks $control]
read_blocks $output

foreach name {r1 r2 r3 rlead} {
    if {![regexp -line "^PASSIVE $name (\\S+)$" $output -> value] || ![string is double -strict $value]} {
        fail "no resistance $name in the block runs"
    }
    set model($name) $value
}

# Phasor {re im} of a block value
proc cx {code name index} {
    global block
    foreach part {r i} {
        if {![info exists block($code,${name}_$part$index)]} {
            fail "block value $name missing at code $code"
        }
    }
    return [list $block($code,${name}_r$index) $block($code,${name}_i$index)]
}

# Capacitor values at the corner, from the 2 MHz current
set model(c1) [expr {abs([lindex [cx 0 ic1 2] 1]) / $wcheck}]
set model(c2) [expr {abs([lindex [cx 0 ic2 2] 1]) / $wcheck}]

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
# The Y to X gain is the open-circuit one: the X port's own resistance rx is
# found from the injected current, and the X voltage across R is scaled back
# by (R + rx) / R. The excess phase of the conveyor and of the OTA at 2 MHz
# becomes one pole.
proc small_signal_params {code} {
    global wcheck
    foreach side {1 2} {
        set x    [cx $code vx$side 0]
        set ix   [cx $code ix$side 0]
        set r    [lindex [model_fit::divide $x $ix] 0]
        set zout [model_fit::divide [cx $code vx${side}d 0] [model_fit::one_minus [cx $code ix${side}d 0]]]
        set rx   [lindex $zout 0]
        if {$rx <= 0} {
            fail "X$side port resistance not positive at code $code"
        }
        set p(gamma$side) [expr {[model_fit::magnitude $x] * ($r + $rx) / $r}]
        set p(rx$side)    $rx
        set p(alpha$side) [expr {[model_fit::magnitude [cx $code iz$side 0]] / [model_fit::magnitude $ix]}]
        set conveyor      [model_fit::lag [cx $code iz$side 0] [cx $code iz$side 2]]
        set ota           [model_fit::lag [cx $code io$side 0] [cx $code io$side 2]]
        set p(tau$side)   [expr {tan($conveyor + $ota) / $wcheck}]
        set p(gz$side)    [expr {-[lindex [cx $code iz${side}p 0] 0]}]
        set p(cz$side)    [expr {-[lindex [cx $code iz${side}p 2] 1] / $wcheck}]
        set p(go$side)    [expr {-[lindex [cx $code io${side}p 0] 0]}]
        set p(co$side)    [expr {-[lindex [cx $code io${side}p 2] 1] / $wcheck}]
        set p(cy$side)    [expr {-[lindex [cx $code iy$side 2] 1] / $wcheck}]
    }
    set p(k_br) [expr {[model_fit::magnitude [cx $code ibr 0]] / [model_fit::magnitude [cx $code iz1 0]]}]
    set p(k_bp) [expr {[model_fit::magnitude [cx $code ibp 0]] / [model_fit::magnitude [cx $code io1 0]]}]
    set p(k_lp) [expr {[model_fit::magnitude [cx $code ilp 0]] / [model_fit::magnitude [cx $code io2 0]]}]
    return [array get p]
}

set per_code {gamma1 gamma2 alpha1 alpha2 rx1 rx2 tau1 tau2 gz1 cz1 gz2 cz2
              go1 co1 go2 co2 cy1 cy2 k_bp k_lp k_br}
set fixed    {r1 r2 r3 c1 c2 rlead cw_a cw_b cw_c cw_x1 cw_x2 cw_lead ratio rs gm2_per_volt}

foreach code $sample_codes {
    foreach {name value} [small_signal_params $code] {
        set sampled($code,$name) $value
    }
}

# gm of each OTA and the DAC's current at every code
for {set code 0} {$code < 64} {incr code} {
    foreach side {1 2} {
        set gm [expr {-[lindex [cx $code io$side 0] 0]}]
        if {$gm <= 0} {
            fail "OTA$side transconductance not positive at code $code"
        }
        set gm$side\($code) $gm
    }
}

# Between the sampled codes the small-signal parameters are interpolated.
for {set code 0} {$code < 64} {incr code} {
    set low  [lindex $sample_codes 0]
    set high [lindex $sample_codes end]
    foreach sample $sample_codes {
        if {$sample <= $code} {set low $sample}
    }
    foreach sample [lreverse $sample_codes] {
        if {$sample >= $code} {set high $sample}
    }
    set share [expr {$high == $low ? 0.0 : double($code - $low) / ($high - $low)}]
    foreach name $per_code {
        set param($code,$name) [expr {$sampled($low,$name) + $share * ($sampled($high,$name) - $sampled($low,$name))}]
    }
}

# OTA1 through its degeneration, 1/gm1 = 1/(ratio gm2) + rs, fitted over the
# codes
set gm1_list {}
set gm2_list {}
for {set code 0} {$code < 64} {incr code} {
    lappend gm1_list $gm1($code)
    lappend gm2_list $gm2($code)
}
if {[catch {model_fit::degeneration $gm1_list $gm2_list} fit]} {
    fail $fit
}
lassign $fit model(ratio) model(rs)
set model(gm2_per_volt) 1e-3

proc model_card {name code {extra {}}} {
    global model param per_code fixed
    set card ".model $name biquad"
    foreach key $fixed {
        append card "\n+ $key=[format %.6g $model($key)]"
    }
    foreach key $per_code {
        append card "\n+ $key=[format %.6g $param($code,$key)]"
    }
    foreach {key value} $extra {
        append card "\n+ $key=[format %.6g $value]"
    }
    return $card
}

proc tune_volts {code} {
    global gm2 model
    return [expr {$gm2($code) / $model(gm2_per_volt)}]
}

proc model_deck {name body} {
    global root dir osdi vdd
    set deck [file join $dir $name.sp]
    write_file $deck "[deck_text [file join $root bench model model_ac.sp] ".control\npre_osdi $osdi\n.endc"].param vdd=$vdd\n$body"
    return [run_ngspice $deck]
}

# ------------------------------------------------------------------------------
# Model at every code
# ------------------------------------------------------------------------------
set body ""
for {set code 0} {$code < 64} {incr code} {
    append body "\n[model_card bq$code $code]\n"
    append body "vt$code tune$code vag [format %.6g [tune_volts $code]]\n"
    append body "vbr$code br$code vag 0\n"
    append body "vbp$code bp$code vag 0\n"
    append body "vlp$code lp$code vag 0\n"
    append body "nbq$code in vag bp$code lp$code br$code tune$code bq$code\n"
}
append body "\n.control\nset num_threads=1\nac dec 4000 500k 8meg\n"
for {set code 0} {$code < 64} {incr code} {
    append body "let brdb = db(i(vbr$code))\n"
    append body "meas ac null_hz_$code min_at brdb from=500k to=8meg\n"
}
append body ".endc\n.end\n"
set output [model_deck model_codes $body]

set best -1
for {set code 0} {$code < 64} {incr code} {
    set f0($code) [printed $output null_hz_$code]
    if {$best < 0 || abs($f0($code) - $ftarget) < abs($f0($best) - $ftarget)} {
        set best $code
    }
}
set code $best

# ------------------------------------------------------------------------------
# Model at the chosen code
# ------------------------------------------------------------------------------
# The chosen code gets its own small-signal runs in place of interpolated
# values.
if {$code ni $sample_codes} {
    read_blocks [block_run chosen "[small_signal $code {A B C D}][swing_runs $code]"]
} else {
    read_blocks [block_run chosen [swing_runs $code]]
}
foreach {name value} [small_signal_params $code] {
    set param($code,$name) $value
}
set gm1_model [expr {$model(ratio) * $gm2($code) / (1 + $model(ratio) * $gm2($code) * $model(rs))}]
foreach label {high low} {
    if {![info exists block($code,swing_$label)]} {
        fail "no output swing at code $code"
    }
}
lassign $block($code,swing_high) high1 high2 tail_high
lassign $block($code,swing_low) low1 low2 tail_low
set ib2 [expr {abs($tail_high + $tail_low) / 2}]
set vlin1 [expr {abs($low1 - $high1) / 2 / $gm1_model}]
set vlin2 [expr {abs($low2 - $high2) / 2 / $gm2($code)}]
set card [model_card biquad_fit $code [list vlin1 $vlin1 vlin2 $vlin2]]
write_file [file join $dir model_params.spice] [join [list \
    "* Model parameters from the block runs, corner $env(SIGNOFF_CORNER), code $code" \
    "* I_B2 [format %.4g $ib2] A, gm2 [format %.4g $gm2($code)] S, gm1 [format %.4g $gm1($code)] S in the block run" \
    $card \
    "* tune - vag = [format %.6g [tune_volts $code]] V" {}] "\n"]

set body "\n$card\n"
append body "vt tune vag [format %.6g [tune_volts $code]]\n"
append body "vbr br vag 0\nvbp bp vag 0\nvlp lp vag 0\n"
append body "nbq in vag bp lp br tune biquad_fit\n"
append body {
.control
set num_threads=1
ac dec 4000 100k 10meg
let brdb = db(i(vbr))
let bpdb = db(i(vbp))
meas ac passband find brdb at=100k
meas ac null min brdb from=500k to=8meg
meas ac null_hz min_at brdb from=500k to=8meg
meas ac peak max bpdb from=500k to=8meg
meas ac peak_hz max_at bpdb from=500k to=8meg
let edge = peak - 3.0103
meas ac lower when bpdb=edge rise=1
meas ac upper when bpdb=edge fall=1
let bandwidth_q = peak_hz / (upper - lower)
let model_depth_db = passband - null
let model_f0_mhz = null_hz / 1e6
print bandwidth_q model_depth_db model_f0_mhz
destroy all
tran 1n 14u
set wr_singlescale
set wr_vecnames
wrdata @RINGDOWN@ i(vbp)
.endc
.end
}
set body [string map [list @RINGDOWN@ [file join $dir ringdown.txt]] $body]
set output [model_deck model_fit $body]
set bandwidth_q [printed $output bandwidth_q]
set model_depth [printed $output model_depth_db]
set model_f0    [printed $output model_f0_mhz]

# Q of the pole pair from the ring-down after the input step, measured as the
# calibrate testbench measures the transistors
if {[catch {exec tclsh [file join $root scripts measure.tcl] ringdown [file join $dir ringdown.txt] \
        i(vbp) 2.2e-6 $ftarget} ringdown]} {
    fail "ring-down of the model: $ringdown"
}
set model_q [printed $ringdown q]
set ringdown_f0 [printed $ringdown f0_mhz]

if {$mode eq "notch"} {
    puts "code = $code"
    puts "f0_mhz = [format %.4f $model_f0]"
    puts "q = [format %.3f $model_q]"
    puts "bandwidth_q = [format %.3f $bandwidth_q]"
    puts "ringdown_f0_mhz = [format %.4f $ringdown_f0]"
    puts "depth_db = [format %.2f $model_depth]"
    exit 0
}

# ------------------------------------------------------------------------------
# Extracted top at the same code
# ------------------------------------------------------------------------------
proc code_bits {code} {
    set bits {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

set map [list @ROOT@ $root]
set bit 0
foreach value [code_bits $code] {
    lappend map @CODE$bit@ [expr {$value ? "{vdd}" : "0"}]
    incr bit
}
set deck [file join $dir top_ac.sp]
write_file $deck [string map $map [deck_text [file join $root bench model top_ac.sp] ".include $header\n.include $netlist\n.options klu"]]
set output [run_ngspice $deck]
set top_depth [printed $output top_depth_db]
set top_f0    [printed $output top_f0_mhz]
set top_q     [printed $output top_q]

puts "code = $code"
puts "f0_mhz = [format %.4f $model_f0]"
puts "top_f0_mhz = [format %.4f $top_f0]"
puts "f0_diff_pct = [format %.3f [expr {100.0 * abs($model_f0 - $top_f0) / $top_f0}]]"
puts "q = [format %.3f $model_q]"
puts "bandwidth_q = [format %.3f $bandwidth_q]"
puts "top_bandwidth_q = [format %.3f $top_q]"
puts "ringdown_f0_mhz = [format %.4f $ringdown_f0]"
puts "depth_db = [format %.2f $model_depth]"
puts "top_depth_db = [format %.2f $top_depth]"
