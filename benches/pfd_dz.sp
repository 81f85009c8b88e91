Dead-zone PFD edges, near window, reset delay and pump activity

.include ../circuits/pfd_dz.spice
.include ../circuits/charge_pump.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD     vdd      0        {vdd}
VPLAIN  vdd      vdd_plain 0
VDZ     vdd      vdd_dz    0

* ----------------------------------------------------------------------------
* Clock sources
* ----------------------------------------------------------------------------
* The sweep runs 47 cycles of 5 ns. Divider taps rise mid-cycle, div_e and
* div_l 350 ps either side of div_c, and the ref_ck fall steps from 1 ns before
* the div_c rise to 1 ns after it, 25 ps apart within +/-500 ps. Six aligned
* 10 ns cycles follow for the power figure. Each source drives kit inverters
* through 50 ohm, so its polarity is inverted.
VREF    ref_src   0   pwl(0 1.8 4.000n 1.8 4.050n 0 6.500n 0 6.550n 1.8 9.200n 1.8 9.250n 0 11.700n
+ 0 11.750n 1.8 14.400n 1.8 14.450n 0 16.900n 0 16.950n 1.8 19.500n 1.8 19.550n 0 22.000n 0 22.050n
+ 1.8 24.525n 1.8 24.575n 0 27.025n 0 27.075n 1.8 29.550n 1.8 29.600n 0 32.050n 0 32.100n 1.8
+ 34.575n 1.8 34.625n 0 37.075n 0 37.125n 1.8 39.600n 1.8 39.650n 0 42.100n 0 42.150n 1.8 44.625n
+ 1.8 44.675n 0 47.125n 0 47.175n 1.8 49.650n 1.8 49.700n 0 52.150n 0 52.200n 1.8 54.675n 1.8
+ 54.725n 0 57.175n 0 57.225n 1.8 59.700n 1.8 59.750n 0 62.200n 0 62.250n 1.8 64.725n 1.8 64.775n 0
+ 67.225n 0 67.275n 1.8 69.750n 1.8 69.800n 0 72.250n 0 72.300n 1.8 74.775n 1.8 74.825n 0 77.275n 0
+ 77.325n 1.8 79.800n 1.8 79.850n 0 82.300n 0 82.350n 1.8 84.825n 1.8 84.875n 0 87.325n 0 87.375n
+ 1.8 89.850n 1.8 89.900n 0 92.350n 0 92.400n 1.8 94.875n 1.8 94.925n 0 97.375n 0 97.425n 1.8
+ 99.900n 1.8 99.950n 0 102.400n 0 102.450n 1.8 104.925n 1.8 104.975n 0 107.425n 0 107.475n 1.8
+ 109.950n 1.8 110.000n 0 112.450n 0 112.500n 1.8 114.975n 1.8 115.025n 0 117.475n 0 117.525n 1.8
+ 120.000n 1.8 120.050n 0 122.500n 0 122.550n 1.8 125.025n 1.8 125.075n 0 127.525n 0 127.575n 1.8
+ 130.050n 1.8 130.100n 0 132.550n 0 132.600n 1.8 135.075n 1.8 135.125n 0 137.575n 0 137.625n 1.8
+ 140.100n 1.8 140.150n 0 142.600n 0 142.650n 1.8 145.125n 1.8 145.175n 0 147.625n 0 147.675n 1.8
+ 150.150n 1.8 150.200n 0 152.650n 0 152.700n 1.8 155.175n 1.8 155.225n 0 157.675n 0 157.725n 1.8
+ 160.200n 1.8 160.250n 0 162.700n 0 162.750n 1.8 165.225n 1.8 165.275n 0 167.725n 0 167.775n 1.8
+ 170.250n 1.8 170.300n 0 172.750n 0 172.800n 1.8 175.275n 1.8 175.325n 0 177.775n 0 177.825n 1.8
+ 180.300n 1.8 180.350n 0 182.800n 0 182.850n 1.8 185.325n 1.8 185.375n 0 187.825n 0 187.875n 1.8
+ 190.350n 1.8 190.400n 0 192.850n 0 192.900n 1.8 195.375n 1.8 195.425n 0 197.875n 0 197.925n 1.8
+ 200.400n 1.8 200.450n 0 202.900n 0 202.950n 1.8 205.425n 1.8 205.475n 0 207.925n 0 207.975n 1.8
+ 210.450n 1.8 210.500n 0 212.950n 0 213.000n 1.8 215.475n 1.8 215.525n 0 217.975n 0 218.025n 1.8
+ 220.500n 1.8 220.550n 0 223.000n 0 223.050n 1.8 225.600n 1.8 225.650n 0 228.100n 0 228.150n 1.8
+ 230.800n 1.8 230.850n 0 233.300n 0 233.350n 1.8 236.000n 1.8 236.050n 0 238.500n 0 238.550n 1.8
+ 240.000n 1.8 240.050n 0 245.000n 0 245.050n 1.8 250.000n 1.8 250.050n 0 255.000n 0 255.050n 1.8
+ 260.000n 1.8 260.050n 0 265.000n 0 265.050n 1.8 270.000n 1.8 270.050n 0 275.000n 0 275.050n 1.8
+ 280.000n 1.8 280.050n 0 285.000n 0 285.050n 1.8 290.000n 1.8 290.050n 0 295.000n 0 295.050n 1.8)
VDIVE   dive_src  0   pwl(0 1.8 7.150n 1.8 7.200n 0 9.650n 0 9.700n 1.8 12.150n 1.8 12.200n 0
+ 14.650n 0 14.700n 1.8 17.150n 1.8 17.200n 0 19.650n 0 19.700n 1.8 22.150n 1.8 22.200n 0 24.650n 0
+ 24.700n 1.8 27.150n 1.8 27.200n 0 29.650n 0 29.700n 1.8 32.150n 1.8 32.200n 0 34.650n 0 34.700n
+ 1.8 37.150n 1.8 37.200n 0 39.650n 0 39.700n 1.8 42.150n 1.8 42.200n 0 44.650n 0 44.700n 1.8
+ 47.150n 1.8 47.200n 0 49.650n 0 49.700n 1.8 52.150n 1.8 52.200n 0 54.650n 0 54.700n 1.8 57.150n
+ 1.8 57.200n 0 59.650n 0 59.700n 1.8 62.150n 1.8 62.200n 0 64.650n 0 64.700n 1.8 67.150n 1.8
+ 67.200n 0 69.650n 0 69.700n 1.8 72.150n 1.8 72.200n 0 74.650n 0 74.700n 1.8 77.150n 1.8 77.200n 0
+ 79.650n 0 79.700n 1.8 82.150n 1.8 82.200n 0 84.650n 0 84.700n 1.8 87.150n 1.8 87.200n 0 89.650n 0
+ 89.700n 1.8 92.150n 1.8 92.200n 0 94.650n 0 94.700n 1.8 97.150n 1.8 97.200n 0 99.650n 0 99.700n
+ 1.8 102.150n 1.8 102.200n 0 104.650n 0 104.700n 1.8 107.150n 1.8 107.200n 0 109.650n 0 109.700n
+ 1.8 112.150n 1.8 112.200n 0 114.650n 0 114.700n 1.8 117.150n 1.8 117.200n 0 119.650n 0 119.700n
+ 1.8 122.150n 1.8 122.200n 0 124.650n 0 124.700n 1.8 127.150n 1.8 127.200n 0 129.650n 0 129.700n
+ 1.8 132.150n 1.8 132.200n 0 134.650n 0 134.700n 1.8 137.150n 1.8 137.200n 0 139.650n 0 139.700n
+ 1.8 142.150n 1.8 142.200n 0 144.650n 0 144.700n 1.8 147.150n 1.8 147.200n 0 149.650n 0 149.700n
+ 1.8 152.150n 1.8 152.200n 0 154.650n 0 154.700n 1.8 157.150n 1.8 157.200n 0 159.650n 0 159.700n
+ 1.8 162.150n 1.8 162.200n 0 164.650n 0 164.700n 1.8 167.150n 1.8 167.200n 0 169.650n 0 169.700n
+ 1.8 172.150n 1.8 172.200n 0 174.650n 0 174.700n 1.8 177.150n 1.8 177.200n 0 179.650n 0 179.700n
+ 1.8 182.150n 1.8 182.200n 0 184.650n 0 184.700n 1.8 187.150n 1.8 187.200n 0 189.650n 0 189.700n
+ 1.8 192.150n 1.8 192.200n 0 194.650n 0 194.700n 1.8 197.150n 1.8 197.200n 0 199.650n 0 199.700n
+ 1.8 202.150n 1.8 202.200n 0 204.650n 0 204.700n 1.8 207.150n 1.8 207.200n 0 209.650n 0 209.700n
+ 1.8 212.150n 1.8 212.200n 0 214.650n 0 214.700n 1.8 217.150n 1.8 217.200n 0 219.650n 0 219.700n
+ 1.8 222.150n 1.8 222.200n 0 224.650n 0 224.700n 1.8 227.150n 1.8 227.200n 0 229.650n 0 229.700n
+ 1.8 232.150n 1.8 232.200n 0 234.650n 0 234.700n 1.8 237.150n 1.8 237.200n 0 239.650n 0 239.700n
+ 1.8 244.650n 1.8 244.700n 0 249.650n 0 249.700n 1.8 254.650n 1.8 254.700n 0 259.650n 0 259.700n
+ 1.8 264.650n 1.8 264.700n 0 269.650n 0 269.700n 1.8 274.650n 1.8 274.700n 0 279.650n 0 279.700n
+ 1.8 284.650n 1.8 284.700n 0 289.650n 0 289.700n 1.8 294.650n 1.8 294.700n 0 299.650n 0 299.700n
+ 1.8)
VDIVC   divc_src  0   pwl(0 1.8 7.500n 1.8 7.550n 0 10.000n 0 10.050n 1.8 12.500n 1.8 12.550n 0
+ 15.000n 0 15.050n 1.8 17.500n 1.8 17.550n 0 20.000n 0 20.050n 1.8 22.500n 1.8 22.550n 0 25.000n 0
+ 25.050n 1.8 27.500n 1.8 27.550n 0 30.000n 0 30.050n 1.8 32.500n 1.8 32.550n 0 35.000n 0 35.050n
+ 1.8 37.500n 1.8 37.550n 0 40.000n 0 40.050n 1.8 42.500n 1.8 42.550n 0 45.000n 0 45.050n 1.8
+ 47.500n 1.8 47.550n 0 50.000n 0 50.050n 1.8 52.500n 1.8 52.550n 0 55.000n 0 55.050n 1.8 57.500n
+ 1.8 57.550n 0 60.000n 0 60.050n 1.8 62.500n 1.8 62.550n 0 65.000n 0 65.050n 1.8 67.500n 1.8
+ 67.550n 0 70.000n 0 70.050n 1.8 72.500n 1.8 72.550n 0 75.000n 0 75.050n 1.8 77.500n 1.8 77.550n 0
+ 80.000n 0 80.050n 1.8 82.500n 1.8 82.550n 0 85.000n 0 85.050n 1.8 87.500n 1.8 87.550n 0 90.000n 0
+ 90.050n 1.8 92.500n 1.8 92.550n 0 95.000n 0 95.050n 1.8 97.500n 1.8 97.550n 0 100.000n 0 100.050n
+ 1.8 102.500n 1.8 102.550n 0 105.000n 0 105.050n 1.8 107.500n 1.8 107.550n 0 110.000n 0 110.050n
+ 1.8 112.500n 1.8 112.550n 0 115.000n 0 115.050n 1.8 117.500n 1.8 117.550n 0 120.000n 0 120.050n
+ 1.8 122.500n 1.8 122.550n 0 125.000n 0 125.050n 1.8 127.500n 1.8 127.550n 0 130.000n 0 130.050n
+ 1.8 132.500n 1.8 132.550n 0 135.000n 0 135.050n 1.8 137.500n 1.8 137.550n 0 140.000n 0 140.050n
+ 1.8 142.500n 1.8 142.550n 0 145.000n 0 145.050n 1.8 147.500n 1.8 147.550n 0 150.000n 0 150.050n
+ 1.8 152.500n 1.8 152.550n 0 155.000n 0 155.050n 1.8 157.500n 1.8 157.550n 0 160.000n 0 160.050n
+ 1.8 162.500n 1.8 162.550n 0 165.000n 0 165.050n 1.8 167.500n 1.8 167.550n 0 170.000n 0 170.050n
+ 1.8 172.500n 1.8 172.550n 0 175.000n 0 175.050n 1.8 177.500n 1.8 177.550n 0 180.000n 0 180.050n
+ 1.8 182.500n 1.8 182.550n 0 185.000n 0 185.050n 1.8 187.500n 1.8 187.550n 0 190.000n 0 190.050n
+ 1.8 192.500n 1.8 192.550n 0 195.000n 0 195.050n 1.8 197.500n 1.8 197.550n 0 200.000n 0 200.050n
+ 1.8 202.500n 1.8 202.550n 0 205.000n 0 205.050n 1.8 207.500n 1.8 207.550n 0 210.000n 0 210.050n
+ 1.8 212.500n 1.8 212.550n 0 215.000n 0 215.050n 1.8 217.500n 1.8 217.550n 0 220.000n 0 220.050n
+ 1.8 222.500n 1.8 222.550n 0 225.000n 0 225.050n 1.8 227.500n 1.8 227.550n 0 230.000n 0 230.050n
+ 1.8 232.500n 1.8 232.550n 0 235.000n 0 235.050n 1.8 237.500n 1.8 237.550n 0 240.000n 0 240.050n
+ 1.8 245.000n 1.8 245.050n 0 250.000n 0 250.050n 1.8 255.000n 1.8 255.050n 0 260.000n 0 260.050n
+ 1.8 265.000n 1.8 265.050n 0 270.000n 0 270.050n 1.8 275.000n 1.8 275.050n 0 280.000n 0 280.050n
+ 1.8 285.000n 1.8 285.050n 0 290.000n 0 290.050n 1.8 295.000n 1.8 295.050n 0 300.000n 0 300.050n
+ 1.8)
VDIVL   divl_src  0   pwl(0 1.8 7.850n 1.8 7.900n 0 10.350n 0 10.400n 1.8 12.850n 1.8 12.900n 0
+ 15.350n 0 15.400n 1.8 17.850n 1.8 17.900n 0 20.350n 0 20.400n 1.8 22.850n 1.8 22.900n 0 25.350n 0
+ 25.400n 1.8 27.850n 1.8 27.900n 0 30.350n 0 30.400n 1.8 32.850n 1.8 32.900n 0 35.350n 0 35.400n
+ 1.8 37.850n 1.8 37.900n 0 40.350n 0 40.400n 1.8 42.850n 1.8 42.900n 0 45.350n 0 45.400n 1.8
+ 47.850n 1.8 47.900n 0 50.350n 0 50.400n 1.8 52.850n 1.8 52.900n 0 55.350n 0 55.400n 1.8 57.850n
+ 1.8 57.900n 0 60.350n 0 60.400n 1.8 62.850n 1.8 62.900n 0 65.350n 0 65.400n 1.8 67.850n 1.8
+ 67.900n 0 70.350n 0 70.400n 1.8 72.850n 1.8 72.900n 0 75.350n 0 75.400n 1.8 77.850n 1.8 77.900n 0
+ 80.350n 0 80.400n 1.8 82.850n 1.8 82.900n 0 85.350n 0 85.400n 1.8 87.850n 1.8 87.900n 0 90.350n 0
+ 90.400n 1.8 92.850n 1.8 92.900n 0 95.350n 0 95.400n 1.8 97.850n 1.8 97.900n 0 100.350n 0 100.400n
+ 1.8 102.850n 1.8 102.900n 0 105.350n 0 105.400n 1.8 107.850n 1.8 107.900n 0 110.350n 0 110.400n
+ 1.8 112.850n 1.8 112.900n 0 115.350n 0 115.400n 1.8 117.850n 1.8 117.900n 0 120.350n 0 120.400n
+ 1.8 122.850n 1.8 122.900n 0 125.350n 0 125.400n 1.8 127.850n 1.8 127.900n 0 130.350n 0 130.400n
+ 1.8 132.850n 1.8 132.900n 0 135.350n 0 135.400n 1.8 137.850n 1.8 137.900n 0 140.350n 0 140.400n
+ 1.8 142.850n 1.8 142.900n 0 145.350n 0 145.400n 1.8 147.850n 1.8 147.900n 0 150.350n 0 150.400n
+ 1.8 152.850n 1.8 152.900n 0 155.350n 0 155.400n 1.8 157.850n 1.8 157.900n 0 160.350n 0 160.400n
+ 1.8 162.850n 1.8 162.900n 0 165.350n 0 165.400n 1.8 167.850n 1.8 167.900n 0 170.350n 0 170.400n
+ 1.8 172.850n 1.8 172.900n 0 175.350n 0 175.400n 1.8 177.850n 1.8 177.900n 0 180.350n 0 180.400n
+ 1.8 182.850n 1.8 182.900n 0 185.350n 0 185.400n 1.8 187.850n 1.8 187.900n 0 190.350n 0 190.400n
+ 1.8 192.850n 1.8 192.900n 0 195.350n 0 195.400n 1.8 197.850n 1.8 197.900n 0 200.350n 0 200.400n
+ 1.8 202.850n 1.8 202.900n 0 205.350n 0 205.400n 1.8 207.850n 1.8 207.900n 0 210.350n 0 210.400n
+ 1.8 212.850n 1.8 212.900n 0 215.350n 0 215.400n 1.8 217.850n 1.8 217.900n 0 220.350n 0 220.400n
+ 1.8 222.850n 1.8 222.900n 0 225.350n 0 225.400n 1.8 227.850n 1.8 227.900n 0 230.350n 0 230.400n
+ 1.8 232.850n 1.8 232.900n 0 235.350n 0 235.400n 1.8 237.850n 1.8 237.900n 0 240.350n 0 240.400n
+ 1.8 245.350n 1.8 245.400n 0 250.350n 0 250.400n 1.8 255.350n 1.8 255.400n 0 260.350n 0 260.400n
+ 1.8 265.350n 1.8 265.400n 0 270.350n 0 270.400n 1.8 275.350n 1.8 275.400n 0 280.350n 0 280.400n
+ 1.8 285.350n 1.8 285.400n 0 290.350n 0 290.400n 1.8 295.350n 1.8 295.400n 0 300.350n 0 300.400n
+ 1.8)
RREF    ref_src   ref_in   50
RDIVE   dive_src  dive_in  50
RDIVC   divc_src  divc_in  50
RDIVL   divl_src  divl_in  50

* One driver set a detector
XIR1    ref_in   0 0 vdd vdd  ref_1   sky130_fd_sc_hd__inv_2
XIE1    dive_in  0 0 vdd vdd  dive_1  sky130_fd_sc_hd__inv_2
XIC1    divc_in  0 0 vdd vdd  divc_1  sky130_fd_sc_hd__inv_2
XIL1    divl_in  0 0 vdd vdd  divl_1  sky130_fd_sc_hd__inv_2
XIR2    ref_in   0 0 vdd vdd  ref_2   sky130_fd_sc_hd__inv_2
XIE2    dive_in  0 0 vdd vdd  dive_2  sky130_fd_sc_hd__inv_2
XIC2    divc_in  0 0 vdd vdd  divc_2  sky130_fd_sc_hd__inv_2
XIL2    divl_in  0 0 vdd vdd  divl_2  sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Detectors, dead zone off and on
* ----------------------------------------------------------------------------
XPLAIN  ref_1 dive_1 divc_1 divl_1 0    up_1 dn_1 act_1 near_1 vdd_plain 0  pfd_dz
XDZ     ref_2 dive_2 divc_2 divl_2 vdd  up_2 dn_2 act_2 near_2 vdd_dz    0  pfd_dz

* ----------------------------------------------------------------------------
* Charge pump loads at the nominal code, control voltage held
* ----------------------------------------------------------------------------
VCTRL   vctrl    0    0.9
IB1     vdd      ib_1     20u                    $ stands in for the bias block mirror output
IB2     vdd      ib_2     20u
XCP1    up_1 dn_1 0 0 0 0 vdd ib_1 vctrl vdd 0  charge_pump
XCP2    up_2 dn_2 0 0 0 0 vdd ib_2 vctrl vdd 0  charge_pump

.control
set num_threads=1
save v(ref_2) v(divc_2) v(up_1) v(dn_1) v(up_2) v(dn_2) v(act_1) v(act_2) v(near_1) v(near_2) v(vdd) i(VPLAIN) i(VDZ)
tran 20p 300n 0 100p

let vmid = 0.9
let edge_early = -1
let edge_late = 1
let near_early = 0
let near_late = 0
let near_lost = 0
let up_min = 1
let act_errors = 0
let centre_offset = 0
let balance_last = 0
let offset_last = 0

* Per-cycle measures, cycle k holds the div_c rise at k*5 ns + 2.5 ns
let cycle = 1
while cycle <= 47
  let start = cycle * 5n + 1n
  let sample = cycle * 5n + 4.8n
  meas tran t_ref when v(ref_2)=0.9 fall=1 td=$&start
  meas tran t_div when v(divc_2)=0.9 rise=1 td=$&start
  let offset = t_ref - t_div

  * dead-zone edges, where the first-edge pulse appears on each side
  meas tran up_dz_peak max v(up_2) from=$&start to=$&sample
  meas tran dn_dz_peak max v(dn_2) from=$&start to=$&sample
  let fired = (up_dz_peak gt vmid) | (dn_dz_peak gt vmid)
  if (up_dz_peak > vmid) & (offset < 0) & (offset > edge_early)
    let edge_early = offset
  end
  if (dn_dz_peak > vmid) & (offset > 0) & (offset < edge_late)
    let edge_late = offset
  end

  * pump activity in both modes against the dead-zone pulses
  meas tran act_plain find v(act_1) at=$&sample
  meas tran act_dz find v(act_2) at=$&sample
  if ((act_plain > vmid) ne fired) | ((act_dz > vmid) ne fired)
    let act_errors = act_errors + 1
  end

  * plain pulse widths, reset delay and balance point
  meas tran up_area integ v(up_1) from=$&start to=$&sample
  meas tran dn_area integ v(dn_1) from=$&start to=$&sample
  let up_width = up_area / v(vdd)[0]
  let dn_width = dn_area / v(vdd)[0]
  if up_width < up_min
    let up_min = up_width
  end
  let balance = up_width - dn_width
  if (cycle > 1) & (balance_last > 0) & (balance <= 0)
    let centre_offset = offset_last + (offset - offset_last) * balance_last / (balance_last - balance)
  end
  let balance_last = balance
  let offset_last = offset

  * near window, first and last offsets of the run of near cycles around zero
  meas tran near_plain find v(near_1) at=$&sample
  meas tran near_dz find v(near_2) at=$&sample
  if (near_plain > vmid) & (near_dz > vmid)
    if (offset < 0) & (near_early = 0)
      let near_early = offset
    end
    if (offset > 0) & (near_lost = 0)
      let near_late = offset
    end
  else
    if offset < 0
      let near_early = 0
    else
      let near_lost = 1
    end
  end
  echo "cycle $&cycle offset $&offset up_dz $&up_dz_peak dn_dz $&dn_dz_peak act $&act_plain $&act_dz up $&up_width dn $&dn_width near $&near_plain"
  let cycle = cycle + 1
end

* Supply current of each detector in the aligned 100 MHz cycles
meas tran i_plain avg i(VPLAIN) from=250n to=300n
meas tran i_dz avg i(VDZ) from=250n to=300n
let power_plain = i_plain * v(vdd)[0] * 1000
let power_dz = i_dz * v(vdd)[0] * 1000

let dz_edge_early_ps = edge_early * 1e12
let dz_edge_late_ps = edge_late * 1e12
let centre_offset_ps = centre_offset * 1e12
let dz_half_early_ps = (centre_offset - edge_early) * 1e12
let dz_half_late_ps = (edge_late - centre_offset) * 1e12
let near_early_ps = (centre_offset - near_early) * 1e12
let near_late_ps = (near_late - centre_offset) * 1e12
let near_window_ps = min(near_early_ps, near_late_ps)
let up_min_ps = up_min * 1e12
let pump_act_ok = act_errors = 0
let power_mw = max(power_plain, power_dz)
echo "dz_edge_early_ps = $&dz_edge_early_ps"
echo "dz_edge_late_ps = $&dz_edge_late_ps"
echo "centre_offset_ps = $&centre_offset_ps"
echo "dz_half_early_ps = $&dz_half_early_ps"
echo "dz_half_late_ps = $&dz_half_late_ps"
echo "near_window_ps = $&near_window_ps"
echo "near_early_ps = $&near_early_ps"
echo "near_late_ps = $&near_late_ps"
echo "up_min_ps = $&up_min_ps"
echo "pump_act_ok = $&pump_act_ok"
echo "pump_act_errors = $&act_errors"
echo "power_mw = $&power_mw"
.endc
.end
