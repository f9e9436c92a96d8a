# Driver DAC out of compliance at ss

With the driver's bias device on a 10 um follower load and shift 4.25 (commit 83150ec), its DAC node sat at 1.50 V at ss_hot and 1.57 V at ss_cold with vdd at 1.62 V. The DAC's pfet cascode loses current above about 1.30 V there, so the driver's bias loop had 7 dB of DC gain at ss_hot and -7 dB at ss_cold, and `make bias-dev` failed at ss_cold (schematic). At held codes (benches/bias_current.sp with each corner's codes, schematic) the driver drew 3.91 mA at ss_hot and 2.96 mA at ss_cold against the 4.09 and 3.99 mA that its code asks, so the ss gains of the CI run of that commit were taken on a starved driver. The crossing runs had shown the same loop without gain at ss_cap_low. The driver's follower now runs on an 80 um load with shift 34, which puts its DAC node at 1.41 V at ss_cold, and the loop has 36 to 39 dB of gain at every corner (doc/bias_dev.md).
