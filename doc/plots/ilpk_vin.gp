if (!exists("data")) data = "../results/pfm.csv"
if (!exists("out")) out = "ilpk_vin.png"

set terminal pngcairo size 840,480 font "sans,10" noenhanced
set output out
set datafile separator ","
set datafile missing NaN
corners = "tt ss_cold ff_hot"

set xlabel "VIN (V)"
set ylabel "inductor peak current (mA)"
set xrange [1.65:3.65]
set grid
set key outside right top

pick(corner, column) = strcol(1) eq corner ? column(column) : NaN

# mean with the least and greatest peak of the run as the bar
plot 7.5 with lines dashtype 2 linecolor "black" title "7.5 mA", \
    for [i = 1:3] data skip 2 using 2:(pick(word(corners, i), 4)):(pick(word(corners, i), 5)):(pick(word(corners, i), 6)) \
        with yerrorlines linetype i linewidth 2 pointtype 7 pointsize 1 title word(corners, i)
