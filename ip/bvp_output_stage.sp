.subckt bvp_output_stage PAD PGATE0 PGATE1 PGATE2 PGATE3 PGATE4 NGATE0 NGATE1 NGATE2 NGATE3 NGATE4 TXEN VDD VSS

* PULL-DOWN LEGS
* Every leg is built from 1.5 um fingers, so each code step is exactly one finger at every corner.
xpd_top0 PAD VDD pd_mid0 VSS sky130_fd_pr__nfet_01v8 w=43.5 l=0.18 nf=29 ad=6.525 as=6.525 pd=53.7 ps=53.7 $ L of 0.18 because this device stands near 2 V in receive
xpd_bot0 pd_mid0 NGATE0 VSS VSS sky130_fd_pr__nfet_01v8 w=43.5 l=0.15 nf=29 ad=6.525 as=6.525 pd=53.7 ps=53.7 $ 29 fingers put code 7 at 40 ohm for typical, 11 for slow and 3 for fast
xpd_top1 PAD VDD pd_mid1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.18 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd_bot1 pd_mid1 NGATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit is 0.78 mS at fast, under 1.75 mS
xpd_top2 PAD VDD pd_mid2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xpd_bot2 pd_mid2 NGATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xpd_top3 PAD VDD pd_mid3 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xpd_bot3 pd_mid3 NGATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
xpd_top4 PAD VDD pd_mid4 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
xpd_bot4 pd_mid4 NGATE4 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9

* PULL-UP LEGS
* The upper devices sit in nw. At L of 0.15 they would leak 11 to 22 nA/um from a 3.63 V pad at fast and 85 C, so they are drawn at 0.18.
xpu_low0 pu_mid0 PGATE0 VDD VDD sky130_fd_pr__pfet_01v8 w=175.5 l=0.15 nf=27 ad=26.39 as=26.39 pd=190.12 ps=190.12 $ 27 fingers put code 7 at 40 ohm for typical, 10 for slow and 4 for fast
xpu_up0 PAD trk pu_mid0 nw sky130_fd_pr__pfet_01v8 w=175.5 l=0.18 nf=27 ad=26.39 as=26.39 pd=190.12 ps=190.12
xpu_low1 pu_mid1 PGATE1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ unit is 0.82 mS at fast
xpu_up1 PAD trk pu_mid1 nw sky130_fd_pr__pfet_01v8 w=6.5 l=0.18 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xpu_low2 pu_mid2 PGATE2 VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xpu_up2 PAD trk pu_mid2 nw sky130_fd_pr__pfet_01v8 w=13 l=0.18 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xpu_low3 pu_mid3 PGATE3 VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
xpu_up3 PAD trk pu_mid3 nw sky130_fd_pr__pfet_01v8 w=26 l=0.18 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
xpu_low4 pu_mid4 PGATE4 VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=8 ad=7.54 as=9.425 pd=54.32 ps=67.9
xpu_up4 PAD trk pu_mid4 nw sky130_fd_pr__pfet_01v8 w=52 l=0.18 nf=8 ad=7.54 as=9.425 pd=54.32 ps=67.9

* GATE TRACKING
xlift trk VDD PAD nw sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ L of 1 keeps its leak to a low pad near 5 nA/um at fast and 85 C
xtrk_pull_top trk VDD trk_pull VSS sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ about 20 ohm with the bottom device, holds trk under 0.1 V on a code 15 edge
xtrk_pull_bot trk_pull trk_hold VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
* The return devices discharge about 0.6 pF of trk as the pad falls 3.63 V in 1 ns, and lift trk from 0 to VDD
* within 3 to 8 ns of OE falling with the pad left at VDD (release bench).
xreturn_pad trk PAD trk_return nw sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* xreturn_band has a well of its own, return_well, held at the higher of VDD and trk. Its gate stays at 0 while nw
* follows the pad up to VDD + 0.55 V at slow and -40 C, which a bulk on nw would put across the oxide, and a well
* tied to trk alone was forward biased by trk_return at every OE fall, when trk_return reaches VDD with trk at 0.
xreturn_band trk sense trk_return return_well sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwell_vdd return_well trk VDD return_well sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties the well to VDD while trk is low; 0.5 um long, because off with 2 V across it at 0.15 um it leaked 100 nA of the lifter's current at fast and hot
xwell_sense return_well sense VDD return_well sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties it to VDD in the band, where trk sits near VDD and neither other device conducts; long for the same leak
xreturn_lift trk trk trk_return return_well sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts trk from 0 towards VDD as soon as trk_hold falls in contention, where sense is already high; off once trk is above VDD
xwell_trk return_well VDD trk return_well sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties it to trk once trk is a threshold above VDD; it carries only junction and well charge
xreturn_rx trk_return trk_hold VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ off only while the transmit pull-down holds trk; wide, so the lifter's current through xreturn_band, before sense rises on a fast pad edge, lifts trk_return only about 50 to 60 mV above VDD

* N-WELL BIAS
xnw_vdd nw PAD VDD nw sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 24 times xfollow_up, so it still ties nw when the follower takes over
xnw_pad nw VDD PAD nw sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide for the tie just above the band, long for its leak to a low pad
xnw_trk nw trk VDD nw sky130_fd_pr__pfet_01v8 w=80 l=0.18 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ holds nw within 50 mV of VDD while the pad edges couple into the well, at 40 um it let nw reach VDD + 84 mV at fast
xnw_follow nw follow PAD nw sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* PAD FOLLOWER
* follow sits one PMOS threshold below the pad once the pad is within an lvt threshold of VDD, so xnw_follow ties nw to
* the pad through the band where neither xnw_vdd nor xnw_pad conducts. Below that, xfollow_up holds follow at VDD.
xfollow follow follow PAD nw sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so xnw_follow carries many times the sink current
xfollow_up follow PAD VDD nw sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ also returns follow to VDD when the pad falls
xfollow_top follow VDD follow_load VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfollow_sink follow_load bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PAD-HIGH DETECTOR
* In transmit the load holds detect at 0 up to a few hundred mV above VDD, so trk_hold stays high. With the pad stiff at 3.63 V,
* detect wins and trk_hold releases trk to the lifter. Nothing from trk feeds back into the flag.
xdetect detect VDD PAD nw sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips between VDD + 0.33 V and VDD + 0.74 V over the corners
xdetect_top detect VDD detect_load VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the load to tens of uA, which clears detect inside the 10 ns enable time
xdetect_bot detect_load TXEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum length, so its gate charge kicks detect_load least when TXEN moves
xblock detect VDD detect_low VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreceive_set detect_low TXEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the flag's nodes in receive, and holds detect_low at VDD through most of the TXEN rise
xkeep detect_low clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts detect_low to VDD, so xclear_p carries no current in receive
xdetect_cap VDD detect_low VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 65 fF, so the wiring from TXEN lifts detect_low less than 50 mV above VDD once xreceive_set lets go
xclear_p clear detect_low VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds clear at VDD while trk_hold_b and detect_low rise at an OE fall and kick it through the hold gate
xclear_n clear detect_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_pa trk_hold_b TXEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_pb trk_hold_b clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_na trk_hold_b TXEN hold_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_nb hold_stack clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_p trk_hold trk_hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 100 um of pull-down gate
xhold_n trk_hold trk_hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RECEIVE BAND SENSE
* sense rises to the pad once the pad is a little above VDD and stays at 0 below, for xreturn_band.
* xsense is drawn like the lifter (lvt, L of 1), so it trips where the lifter starts to conduct at every corner,
* and its leak with the pad at VDD stays under a third of the sink at fast and 85 C.
xsense sense VDD PAD nw sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_fast sense VDD PAD nw sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts sense with a fast pad edge, so xreturn_band lets go before trk has to follow
xsense_top sense VDD sense_load VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with xsense_clear holds sense near ground through transmit pad edges, though an OE rise from a low pad still kicks it to -0.15 V at fast; sense_load stays under 1.4 V at fast with the pad at 3.63 V
xsense_sink sense_load bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_clear sense_load trk_hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears sense under xsense_top in transmit, so a sense left high by a received high cannot hold xreturn_band off at the next OE fall
* L of 16 rather than 20, because the kit's nfet model returns NaN at L of 20 with Vds of 0 at slow and -40 C.
xbias_p bias VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.4 to 1.1 uA of reference over the corners
xbias_n bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors about 1/35 into each sink

.ends bvp_output_stage
