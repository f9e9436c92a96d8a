* series RC between two 50 ohm ports, every wrdata layout
V1 in 0 dc 0 ac 1 portnum 1 z0 50
R1 in mid 20
C1 mid out 2p
V2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin 5 1e9 3e9
wrdata sp_plain.txt S_1_1 S_2_1 S_1_2 S_2_2
set wr_vecnames
wrdata sp_names.txt S_1_1 S_2_1 S_1_2 S_2_2
set wr_singlescale
wrdata sp_both.txt S_1_1 S_2_1 S_1_2 S_2_2
unset wr_vecnames
wrdata sp_single.txt S_1_1 S_2_1 S_1_2 S_2_2
let s21_mag = mag(S_2_1[2])
print s21_mag
.endc
.end
