if (!exists("data")) data = "../results/sweep.csv"
if (!exists("out")) out = "ton_vin.png"

set terminal pngcairo size 840,480 font "sans,10" noenhanced
set output out
set datafile separator ","
set datafile missing NaN
corners = "tt ss_cold ff_hot"

set xlabel "VIN (V)"
set ylabel "Ton (ns)"
set xrange [1.65:3.65]
set logscale y
set yrange [15:200]
set ytics (20, 30, 50, 70, 100, 150, 200)
set grid
set key outside right top

pick(corner, source, column) = (strcol(1) eq corner && strcol(2) eq source) ? column(column) : NaN

plot 55.5/(x - 1.2) with lines dashtype 2 linecolor "black" title "55.5 ns V / (VIN - VOUT)", \
    for [i = 1:3] data skip 2 using 3:(pick(word(corners, i), "model", 4)) \
        with lines linetype i linewidth 2 title word(corners, i)." model", \
    for [i = 1:3] data skip 2 using 3:(pick(word(corners, i), "extracted", 4)) \
        with points linetype i pointtype 7 pointsize 1.5 title word(corners, i)." extracted"
