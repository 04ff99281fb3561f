Draw files for the keeper script, written by hand. In known.txt the logs of the five ratios are
2, 2.5, 1.5, 2 and 2, so the median ratio is e^2, the spread of the logs is the square root of
0.125 and the margin is 5.657 sigma. reversed.txt holds the same draws in the other order. In
even.txt the ratios are 16, 2, 8 and 4, so the median ratio is 6 and the margin 2.002 sigma.
