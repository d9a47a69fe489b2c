* lpf: the loop filter, second order: R in series with C1 from VCTRL to ground, C2 across.
* VCTRL  the pump's output and the regulator's reference (0.8 V .. VDD - 0.6 V in lock)
* VSS    ground (the resistor's substrate and the capacitors' bottom plates)
* The pump's current comes from VDD/6 across 15 units of this same resistor (blocks/bias.spice), so
* Icp * R = (3 + k) * VDD / 90, code k = 0..7: 60 to 200 mV at 1.80 V at every corner and temperature.
* fc = Icp*R*Kvco / (2*pi*N) = 2 MHz asks Icp*R = 2*pi*fc*N/Kvco: 57 mV (N = 16, Kvco = 3.5 GHz/V)
* to 148 mV (N = 20, Kvco = 1.7 GHz/V), inside the codes' 60 to 200 mV (57 mV at 1.71 V: fc 1.97 MHz),
* each code step at most 4:3 (fc within +-15 % of 2 MHz from the code alone).
* R = 2.50 kOhm at tt, so Icp = 8 uA * (3 + k) there; zero 1/(2*pi*R*C1) = 0.49 MHz (fc/4.1);
* pole 1/(2*pi*R*C1*C2/(C1+C2)) = 12.2 MHz (6.1 fc). R and C move with the corner (R +-14 %,
* C +-11 %): the zero and pole move with R*C, fc does not (Icp*R is fixed).
.subckt lpf VCTRL VSS
* R: high-resistance poly, 1.41 um wide, 9.64 um long: 2.50 kOhm at tt (about 7 squares; 1.41 um
* keeps the width error and the resistor's noise-relevant mismatch small); the pump reference's Rb
* is 15 units of exactly this device
XR1 VCTRL nz VSS sky130_fd_pr__res_high_po_1p41 l=9.64
* C1: 72 MIM units of 30 x 30 um (1.82 pF each): 131 pF, the zero's capacitor and the hold
* capacitor that leakage discharges
XC1 nz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=72
* C2: 3 units of 30 x 30 um: 5.45 pF, the ripple pole at about 6 fc
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* wire loads: the long VCTRL route to pump and regulator, and the R-to-C1 node
CwV VCTRL VSS 10f
Cwz nz VSS 5f
.ends lpf
