Two-pole loop gain for the measurement tests

* First stage, 100 times with its pole at 100 Hz
Vdrive drive 0 dc 0 ac 1
G1 0 first drive 0 1m
R1 first 0 100k
C1 first 0 15.9155n

* Second stage, 10 times with its pole at 100 kHz
G2 0 loop first 0 1m
R2 loop 0 10k
C2 loop 0 159.155p

.control
set num_threads=1
ac dec 100 1 100meg
set wr_vecnames
set wr_singlescale
wrdata loop_single.txt v(loop) v(drive)
unset wr_singlescale
wrdata loop_pairs.txt v(loop) v(drive)
.endc
.end
