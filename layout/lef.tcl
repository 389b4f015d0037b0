# lcdbuf abstract: Magic writes the LEF from the drawn cell, with its inside hidden under obstructions
addpath build/mag
load lcdbuf
lef write build/lef/lcdbuf.lef -hide
quit -noprompt
