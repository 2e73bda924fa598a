set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib rfcells.tcl]

if {[catch {
    # lengths and widths in um
    lassign [lrange $argv end-4 end] out g_length g_width f_length f_width
    rfc::new_cell parasitics_strip

    # G, ALONE OVER THE SUBSTRATE
    rfc::rect m4 0 0 [rfc::iu $g_length] [rfc::iu $g_width]
    rfc::pin g m4 [rfc::iu 0.1] [rfc::iu [expr {$g_width / 2.0}]] [rfc::iu 0.2] 1

    # F TO A 6 X 6 UM MIM
    # f stays 18 um above g, beyond Magic's sidewall halo of 8 um
    set y0 [rfc::iu [expr {$g_width + 18}]]
    set y1 [expr {$y0 + [rfc::iu $f_width]}]
    set x1 [rfc::iu $f_length]
    set middle [expr {($y0 + $y1) / 2}]
    set um [rfc::iu 1]
    rfc::rect m4 0 $y0 $x1 $y1
    rfc::pin f m4 [rfc::iu 0.1] $middle [rfc::iu 0.2] 2
    rfc::rect m3 [expr {$x1 - $um}] [expr {$middle - 4 * $um}] [expr {$x1 + 7 * $um}] [expr {$middle + 4 * $um}]
    rfc::rect mimcap $x1 [expr {$middle - 3 * $um}] [expr {$x1 + 6 * $um}] [expr {$middle + 3 * $um}]
    rfc::rect mimcc [expr {$x1 + $um}] [expr {$middle - 2 * $um}] [expr {$x1 + 5 * $um}] [expr {$middle + 2 * $um}]
    rfc::rect m4 [expr {$x1 + $um - 1}] [expr {$middle - 2 * $um - 1}] [expr {$x1 + 5 * $um + 1}] [expr {$middle + 2 * $um + 1}]
    rfc::rect m4 [expr {$x1 - 10}] $y0 [expr {$x1 + $um + 10}] $y1
    rfc::pin b m3 [expr {$x1 - $um / 2}] $middle [rfc::iu 0.2] 3

    # VSS TAP, 28 UM BELOW G
    set tap [rfc::iu -30]
    rfc::rect psd 0 $tap [expr {2 * $um}] [expr {$tap + 2 * $um}]
    rfc::rect psc [expr {$um / 2 + 15}] [expr {$tap + $um - 17}] [expr {$um / 2 + 49}] [expr {$tap + $um + 17}]
    foreach layer {li m1} {
        rfc::rect $layer 20 [expr {$tap + 20}] [expr {2 * $um - 20}] [expr {$tap + 2 * $um - 20}]
    }
    rfc::rect mcon [expr {$um - 17}] [expr {$tap + $um - 17}] [expr {$um + 17}] [expr {$tap + $um + 17}]
    rfc::pin vss m1 $um [expr {$tap + $um}] [rfc::iu 0.2] 4

    cd $out
    save parasitics_strip
    gds write parasitics_strip
} message]} {
    puts stderr "parasitics_strip: $message"
    exit 1
}
puts "parasitics_strip: written"
quit -noprompt
