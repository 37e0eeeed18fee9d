# gm/ID datasheet plots, from the curves that bin/aquas gmid writes to FOLDER/plot
# gnuplot -e "folder='build/gmid'" doc/gmid.gp
if (!exists("folder")) folder = 'build/gmid'

# The curves are at the finger width plot_width of aquas/gmid.tcl, which the
# data files do not carry, so the two must be changed together.
if (!exists("width")) width = 2

set terminal pngcairo size 800,560 font ",11"
set grid
set key bottom left

do for [device in "nfet_01v8_lvt pfet_01v8_lvt"] {
    tt = sprintf("%s/plot/%s_tt.dat", folder, device)
    ss = sprintf("%s/plot/%s_ss.dat", folder, device)
    ff = sprintf("%s/plot/%s_ff.dat", folder, device)

    # one block a length
    stats tt using 1 nooutput
    last = STATS_blocks - 1

    # gm/ID against current density
    set output sprintf("%s/%s_gmid.png", folder, device)
    set title sprintf("%s, W = %g um, VDS = VDD/2, VSB = 0", device, width) noenhanced
    set logscale x
    set format x "10^{%L}"
    set xlabel "I_D/W (A/um)"
    set ylabel "g_m/I_D (1/V)"
    set key bottom left
    set yrange [0:45]
    set xrange [*:*]
    plot for [i=0:last] tt index i using 3:($2 > 0 ? $2 : NaN) with lines lw 2 title columnheader(1) . " tt", \
         ss index 0 using 3:($2 > 0 ? $2 : NaN) with lines dt 2 lw 2 title "l = 0.35 um ss", \
         ff index 0 using 3:($2 > 0 ? $2 : NaN) with lines dt 3 lw 2 title "l = 0.35 um ff"

    # transit frequency against gm/ID
    set output sprintf("%s/%s_ft.png", folder, device)
    unset logscale x
    set format x "%g"
    set logscale y
    set xlabel "g_m/I_D (1/V)"
    set ylabel "f_T (Hz)"
    set key top right
    set xrange [2:40]
    set yrange [1e6:*]
    plot for [i=0:last] tt index i using ($2 > 0 ? $2 : NaN):4 with lines lw 2 title columnheader(1) . " tt", \
         ss index 0 using ($2 > 0 ? $2 : NaN):4 with lines dt 2 lw 2 title "l = 0.35 um ss", \
         ff index 0 using ($2 > 0 ? $2 : NaN):4 with lines dt 3 lw 2 title "l = 0.35 um ff"
    unset logscale y
    set yrange [*:*]
}
