Ladder taps low by a footer that was too narrow
===============================================

With a 1/0.15 footer the on-resistance was about 1 kOhm, more than two segments, and TAP0 sat 5.5 to 10.4 mV below two thirds of VDD across the corners, against a quarter step of 4.2 to 5.2 mV. We widened the footer to 2.3/0.15, so that it stands in for one 440 Ohm segment, and kept 63 segments below TAP0. The worst tap error is now 1.04 mV (sf_cold), because the footer's spread over the corners (about 60 Ohm) is a small part of the 42 kOhm string.
