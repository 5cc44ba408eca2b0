if (!exists("data")) data = "../results/sweep.csv"
if (!exists("out")) out = "ton_error.png"

set terminal pngcairo size 840,480 font "sans,10" noenhanced
set output out
set datafile separator ","
set datafile missing NaN
corners = "tt ss_cold ff_hot"

set xlabel "VIN (V)"
set ylabel "Ton (VIN - VOUT) error against 55.5 ns V (%)"
set xrange [1.65:3.65]
set yrange [-10:10]
set grid
set key outside right top

pick(corner, source, column) = (strcol(1) eq corner && strcol(2) eq source) ? column(column) : NaN

# limits: 5 % at typical with code 8, 8 % at every corner with its own code
plot 8 with lines dashtype 2 linecolor "red" notitle, \
    -8 with lines dashtype 2 linecolor "red" title "limit, every corner", \
    5 with lines dashtype 3 linecolor "black" notitle, \
    -5 with lines dashtype 3 linecolor "black" title "limit, typical", \
    for [i = 1:3] data skip 2 using 3:(pick(word(corners, i), "model", 5)) \
        with lines linetype i linewidth 2 title word(corners, i)." model", \
    for [i = 1:3] data skip 2 using 3:(pick(word(corners, i), "extracted", 5)) \
        with points linetype i pointtype 7 pointsize 1.5 title word(corners, i)." extracted"
