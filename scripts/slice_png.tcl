# ------------------------------------------------------------------
# slice_png.tcl  PNG picture of the drawn sense slice
# ------------------------------------------------------------------

# Magic colours a plot only from the styles of a real display, so this
# script runs under a virtual one (Debian packages xvfb, xauth, netpbm):
#   xvfb-run -a magic -d XR -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/slice_png.tcl

set gds   build/slice/sense_slice.gds
set image build/slice/sense_slice
set width 480

if {[catch {
    if {![file exists $gds]} { error "$gds is missing" }
    gds readonly true
    gds read $gds
    load sense_slice
    select top cell
    expand
    plot pnm $image.pnm $width
    exec pnmtopng $image.pnm > $image.png
    file delete $image.pnm
} problem]} {
    puts stderr "slice_png: $problem"
    exit 1
}
quit -noprompt
