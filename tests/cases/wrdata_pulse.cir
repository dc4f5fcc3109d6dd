wrdata_pulse: writes tests/cases/wrdata_pulse.txt for test_measure.py
V1 clk 0 PULSE(0 1.8 1n 100p 100p 1.4n 5n)
R1 clk out 1k
C1 out 0 100f
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25n 22n
wrdata wrdata_pulse.txt v(clk) v(out)
.endc
.end
