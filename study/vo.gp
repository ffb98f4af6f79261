# gnuplot -e "data='build/study/plot'; chain='lvt'; title='nfet_01v8_lvt'; out='doc/study_lvt.png'" study/vo.gp
set terminal pngcairo size 720,480 font "sans,10" noenhanced
set output out
set title title." chains at tt behind the Q = 50 optimum match: the tool as lines, ngspice as points"
set xlabel "available power (dBm)"
set ylabel "Vo (V)"
set logscale y
set grid
set key left top
set xrange [-21:-4]

# N by colour, load by dash; curve k is N = 4 * ((k + 1) / 2) into load 2 - k % 2
colours = "#1b9e77 #d95f02 #7570b3"
stages(k) = 4 * ((k + 1) / 2)
load(k) = word("1000k 300k", 1 + k % 2)
dash(k) = k % 2 ? 2 : 1
file(k) = sprintf("%s/%s_n%d_%s.dat", data, chain, stages(k), load(k))
plot for [k=1:6] file(k) using 1:2 with lines linecolor rgb word(colours, (k + 1) / 2) \
        dashtype dash(k) linewidth 1.5 \
        title sprintf("N = %d, %s", stages(k), k % 2 ? "300 kohm" : "1 Mohm"), \
     for [k=1:6] file(k) using 1:3 with points linecolor rgb word(colours, (k + 1) / 2) \
        pointtype (k % 2 ? 6 : 7) pointsize 1 notitle
