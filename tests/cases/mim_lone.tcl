# Lone MIM, drawn and extracted
#   MIM_W=23.5 MIM_L=23.5 MIM_STEP=draw|extract MIM_PLATES=mim|metal magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/mim_lone.tcl
# Runs in the current folder. Step draw: one cap_mim_m3_1 from the kit's generator, made as
# layout/nitrel_out.tcl makes its MIMs (magic::gencell_makecell), placed in a top cell
# mim_lone with its top plate (metal4) labelled top and its bottom plate (metal3) labelled
# bot, written to mim_lone.gds. With MIM_PLATES=metal the MIM layers (capm and its contact)
# are taken out and the top plate is left as plain metal4 over the same metal3 sheet.
# Step extract: reads mim_lone.gds, flattens it into cell flat and extracts it with the
# settings of the sign-off command's capacitance extraction (the extract.tcl it leaves
# under build/signoff/), writing flat.spice. The command flattens the GDS before Magic
# reads it; here Magic flattens it.

set w $::env(MIM_W)
set l $::env(MIM_L)
set step $::env(MIM_STEP)
set plates [expr {[info exists ::env(MIM_PLATES)] ? $::env(MIM_PLATES) : "mim"}]

if {$step eq "draw"} {
    # draw the device with the generator, as layout/nitrel_out.tcl does
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    cellname create mim_lone
    load mim_lone
    box 0 0 0 0
    getcell $cell 0 child 0 0
    units microns
    snap internal
    # label the plates at the centre: top plate metal4, bottom plate metal3
    box -0.5 -0.5 0.5 0.5
    label top center m4
    port make
    box -0.5 -0.5 0.5 0.5
    label bot center m3
    port make
    if {$plates eq "metal"} {
        # replace the MIM layers by plain metal4 over the same metal3 sheet
        select top cell
        flatten mim_flat
        load mim_flat
        units microns
        # the top plate's metal4 is the contact region's; erase the MIM layers everywhere
        box -50 -50 50 50
        select area mimcc
        set plate [select bbox]
        select clear
        puts "mim_lone: top plate metal4 at $plate"
        box -50 -50 50 50
        erase mimcap
        erase mimcc
        box {*}$plate
        paint m4
        cellname rename mim_flat mim_lone_metal
        gds write mim_lone
    } else {
        gds write mim_lone
    }
    puts "mim_lone: drew w $w l $l ($plates), wrote mim_lone.gds"
} elseif {$step eq "extract"} {
    # read, flatten and extract with the sign-off command's settings
    drc off
    gds read mim_lone.gds
    set top [expr {[cellname list exists mim_lone_metal] eq 0 ? "mim_lone" : "mim_lone_metal"}]
    load $top
    select top cell
    flatten flat
    load flat
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o flat.spice
    puts "mim_lone: extracted $top into flat.spice"
} else {
    puts "mim_lone: unknown step $step"
    exit 1
}
quit -noprompt
