clock_gen non-overlap gaps and strobe delays, each phase loaded as in the converter

vddd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 2n 0.1n 0.1n 24.9n 50n)
rclk clk_source clk 50

xdut clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe1 strobe2 0 vddd 0 clock_gen

* gate loads counted over the converter's schematics, as mim of equal capacitance
xl1 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xl2 phi1b 0 sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
xl3 phi1d 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xl4 phi1db 0 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
xl5 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xl6 phi2b 0 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
xl7 phi2d 0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xl8 phi2db 0 sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
xl9 strobe1 0 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xl10 strobe2 0 sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2

.control
set num_threads=1
tran 0.01n 160n 0 0.01n

* third cycle: clk rises at 102 ns, phi1 follows it and phi2 follows its fall at 127 ns
let half = {vddd}/2
let low = 0.1*{vddd}
meas tran phi1d_fall when v(phi1d)=half fall=1 td=100n
meas tran phi1d_off when v(phi1d)=low fall=1 td=100n
meas tran phi2_rise when v(phi2)=half rise=1 td=100n
meas tran phi2_on when v(phi2)=low rise=1 td=100n
meas tran phi2_fall when v(phi2)=half fall=1 td=140n
meas tran phi2d_fall when v(phi2d)=half fall=1 td=100n
meas tran phi2d_off when v(phi2d)=low fall=1 td=100n
meas tran phi1_rise when v(phi1)=half rise=1 td=100n
meas tran phi1_on when v(phi1)=low rise=1 td=100n
meas tran phi1_fall when v(phi1)=half fall=1 td=100n
meas tran strobe1_rise when v(strobe1)=half rise=1 td=100n
meas tran strobe2_rise when v(strobe2)=half rise=1 td=100n

* the 50% points leave out both edges, so gap_min_ns takes the gap from 10% falling to 10% rising
let gap_12_ns = 1e9*(phi2_rise - phi1d_fall)
let gap_21_ns = 1e9*(phi1_rise - phi2d_fall)
let gap_12_edge_ns = 1e9*(phi2_on - phi1d_off)
let gap_21_edge_ns = 1e9*(phi1_on - phi2d_off)
let gap_min_ns = min(gap_12_edge_ns, gap_21_edge_ns)
let strobe1_delay_ns = 1e9*(strobe1_rise - phi2_rise)
let strobe2_delay_ns = 1e9*(strobe2_rise - phi1_rise)
let phi1_high_ns = 1e9*(phi1_fall - phi1_rise)
let phi2_high_ns = 1e9*(phi2_fall - phi2_rise)
print gap_12_ns gap_21_ns gap_12_edge_ns gap_21_edge_ns gap_min_ns strobe1_delay_ns strobe2_delay_ns phi1_high_ns phi2_high_ns
.endc
.end
