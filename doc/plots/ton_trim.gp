if (!exists("data")) data = "../results/trim.csv"
if (!exists("out")) out = "ton_trim.png"

set terminal pngcairo size 840,480 font "sans,10" noenhanced
set output out
set datafile separator ","
set datafile missing NaN
corners = "tt ss_cold ff_hot"

set xlabel "trim code"
set ylabel "Ton at VIN 2.4 V (ns)"
set xrange [-0.5:15.5]
set xtics 0,1,15
set grid
set key outside right top

pick(corner, column) = strcol(1) eq corner ? column(column) : NaN

plot 46.25 with lines dashtype 2 linecolor "black" title "55.5 ns V / 1.2 V", \
    for [i = 1:3] data skip 2 using 2:(pick(word(corners, i), 3)) \
        with linespoints linetype i linewidth 2 pointtype 7 pointsize 1.2 title word(corners, i)
