Detailed-route reports for the flow figures, written by hand in the router's format. three.rpt
lists three violations, clean.rpt is the empty report of a clean route, and garbled.rpt holds text
with no violation in it.
