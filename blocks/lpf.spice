* lpf: the loop filter, second order: R in series with C1 from VCTRL to ground, C2 across.
* VCTRL  the pump's output and the regulator's reference (0.8 V .. VDD - 0.6 V in lock)
* VSS    ground (the resistor's substrate and the capacitors' bottom plates)
* Sized from the ring's measured gain at typical (loop bench, ring step: Kvco = 2.40 GHz/V in
* band 3 at VCTRL = 1.00 V) with Icp = 40 uA (IC = 0) and N = 20, for fc = 2 MHz:
*   R = 2*pi*fc*N / (Kvco*Icp) = 2.6 kOhm; zero 1/(2*pi*R*C1) = 0.47 MHz (fc/4.2);
*   pole 1/(2*pi*R*C1*C2/(C1+C2)) = 11.8 MHz (5.9 fc). The band search's IC code holds fc where
*   Kvco is lower (IC steps 40 to 80 uA).
.subckt lpf VCTRL VSS
* R: high-resistance poly, 1.41 um wide, 10 um long: 2.58 kOhm at tt (about 7 squares; 1.41 um
* keeps the width error and the resistor's noise-relevant mismatch small)
XR1 VCTRL nz VSS sky130_fd_pr__res_high_po_1p41 l=10
* C1: 72 MIM units of 30 x 30 um (1.82 pF each): 131 pF, the zero's capacitor and the hold
* capacitor that leakage discharges
XC1 nz VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=72
* C2: 3 units of 30 x 30 um: 5.45 pF, the ripple pole at about 6 fc
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* wire loads: the long VCTRL route to pump and regulator, and the R-to-C1 node
CwV VCTRL VSS 10f
Cwz nz VSS 5f
.ends lpf
