Logs for the logic bench script, written by hand in the form that the calibration bench and the
reset test print. bench_clean.log lists all 13 cases with no failures. bench_failing.log has 2
failures in search and 3 in window_narrow, and bench_failing_reversed.log 3 and 2, each with a
total of 5. bench_wrong_total.log has the same 5 failures with a total of 0. The other bench logs
each lose a case, the total, a whole-number count or the case names. reset_unknowns.log counts 2
unknown outputs. hello.sv, broken.sv and stopped.sv are one-line programs that run, fail to
compile and stop on $fatal.
