* ldo: ring-rail regulator, about 0.70 V from VDDA (Sactick).
* Ports: VDDA VSS pbias pcas vrail vfb
*   pbias, pcas  the bias block's PMOS mirror and cascode gates (1 uA a copy at tt)
*   vrail        the ring rail (pass device drain, decoupling)
*   vfb          the sense input; the analog top ties it to vrail at the rings' supply point,
*                benches/ldo_loop.sp breaks the loop between the two
* Reference: a cascoded copy of the bias current through Rr into the diode MNd:
*   Vref = I*Rr + Vgs(MNd). I is PTAT (weak-inversion beta multiplier), Vgs of the wide diode is
*   CTAT; Rr is sized so the two cancel: Vref = 0.394 V, +-0.7 mV over -25..125 C at tt.
*   One diode's flat point lies near 0.40 V in this kit (two stacked near 0.78 V), so the rail
*   takes a gain: vrail = Vref*(R1+R2)/R2 = 1.80*Vref, and the divider R1/R2 is the 2 uA bleeder.
* OTA: five transistors, NMOS pair at the same current density as MNd (the tail keeps about
*   IR = 0.17 V of Vds), PMOS mirror load sized so its Vsg matches the pass device's at the
*   run-mode load: the pair's drains sit at equal Vds and the systematic offset stays flat
*   over temperature (rail 0.7031..0.7069 V over -25..125 C at tt, 12 uA load).
* Pass: PMOS from VDDA, weak inversion from the bleeder alone (2 uA) to all rings (about 30 uA).
* Compensation: Miller Cc from the pass gate to the rail in series with Rz = 70 k, above
*   1/gm_pass at the lightest load (17 k at tt, about 25 k at ss_hot) [R3]; CL decouples the rail.
* Schematic figures (tb in the helper's scratch, ideal-current ring loads 0/12/30 uA; the
*   committed bench with the real rings is benches/ldo_loop.sp): phase margin at the bleeder
*   alone 75 deg tt, 70 ss_hot, 60 ff_hot, 76 ff_cold; rail 0.703 V tt, 0.773 ss_cold,
*   0.767 ss_hot, 0.641 ff_cold, 0.658 ff_hot (the rail tracks process through Vgs: higher on
*   slow devices); rail -0.44/+0.39 mV for VDDA 1.14/1.26 V at tt [R9].
* Current at tt: reference 0.93 uA, OTA 2.8 uA, bleeder 1.84 uA.
.subckt ldo VDDA VSS pbias pcas vrail vfb
* reference: cascoded bias copy (the consumer pair of spice/bias.sp), Rr about 184 k, MNd diode
XMr1 ar pbias VDDA VDDA sg13_lv_pmos w=4u l=4u ng=1
XMr2 vref pcas ar VDDA sg13_lv_pmos w=4u l=1u ng=1
XRr vref nd VSS rppd w=0.5u l=16.7u b=19
* MNd: W/L = 4, deep weak inversion at 1 uA, the most negative Vgs slope (-0.63 mV/K at PTAT I)
XMd nd nd VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* OTA tail: 3 x MNd, 2.8 uA at tt
XMt tl nd VSS VSS sg13_lv_nmos w=12u l=1u ng=3
* input pair: W/L = 6 at 1.4 uA (MNd's density, so Vgs(pair) = Vgs(MNd)); L = 4 um for gain
XMa da fbn tl VSS sg13_lv_nmos w=24u l=4u ng=4
XMb pg vref tl VSS sg13_lv_nmos w=24u l=4u ng=4
* mirror load: W/L = 4, Vsg about 0.43 V at 1.4 uA (the pass device's at 12 uA)
XMla da da VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
XMlb pg da VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2
* pass device: W/L = 40, Vsg 0.49 V at 20 uA (tt); 0.39 V of dropout at ss_cold is enough
XMp vrail pg VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=4
* compensation: Rz about 70 k (6 segments of 22 um), Cc 3.75 pF (50 x 50 um cmim)
XRz pg cz VSS rppd w=0.5u l=22u b=5
XCc cz vrail cap_cmim w=50u l=50u
* rail decoupling: 9.6 pF (80 x 80 um cmim)
XCl vrail VSS cap_cmim w=80u l=80u
* feedback divider and bleeder: R1 about 168 k, R2 about 213 k (same width, 20 segments each)
XR1 vfb fbn VSS rppd w=0.5u l=15.2u b=19
XR2 fbn VSS VSS rppd w=0.5u l=19.5u b=19
* estimated wire loads on the internal nets (not yet drawn)
Xc1 vref VSS cparasitic c=2f
Xc2 nd VSS cparasitic c=2f
Xc3 tl VSS cparasitic c=2f
Xc4 da VSS cparasitic c=2f
Xc5 pg VSS cparasitic c=5f
Xc6 fbn VSS cparasitic c=2f
Xc7 ar VSS cparasitic c=2f
Xc8 cz VSS cparasitic c=2f
.ends ldo
