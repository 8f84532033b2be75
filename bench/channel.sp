.subckt channel v_in_p v_in_n a1_in_p a1_in_n a2_in_p a2_in_n v_out_p v_out_n a1_out_p a1_out_n a2_out_p a2_out_n ref

* CONDUCTOR LOSS
* Series loss and shunt loss of one conductor over one section, placed after its main inductor.
.subckt conductor in out ref
Rdc in n1 0.1 $ 2.8 ohm of copper over the 28 sections
Rskin1 n1 n2 2.57 $ first part of the skin-effect rise, added above 1.2 GHz
Lskin1 n1 n2 341p $ 1.2 GHz corner with Rskin1
Rskin2 n2 out 1.37 $ rest of the rise, added above 9 GHz
Lskin2 n2 out 24.2p $ 9 GHz corner with Rskin2
Cg out ref 158f $ with the pair coupling, 50 ohm odd mode at 6 GHz
Rg out ref 1Meg $ laminate leakage, 36 kohm a conductor over the 28 sections, which loads the termination's common-mode divider
Rdiel1 out d1 1.31k $ dielectric loss growing up to 1.5 GHz
Cdiel1 d1 ref 81f $ 1.5 GHz corner with Rdiel1
Rdiel2 out d2 317 $ dielectric loss growing on up to 12 GHz
Cdiel2 d2 ref 41.9f $ 12 GHz corner with Rdiel2
.ends conductor

* COUPLED SECTION
* The six conductors lie side by side as a1p a1n vp vn a2p a2n, so each aggressor couples into
* the victim through its nearer conductor alone.
.subckt section vp_in vn_in a1p_in a1n_in a2p_in a2n_in vp vn a1p a1n a2p a2n ref
Lvp vp_in vp_m 536p $ about 10 ps per section at 6 GHz and 50 ohm odd mode with the branches below
Lvn vn_in vn_m 536p
La1p a1p_in a1p_m 536p
La1n a1n_in a1n_m 536p
La2p a2p_in a2p_m 536p
La2n a2n_in a2n_m 536p

Xvp vp_m vp ref conductor
Xvn vn_m vn ref conductor
Xa1p a1p_m a1p ref conductor
Xa1n a1n_m a1n ref conductor
Xa2p a2p_m a2p ref conductor
Xa2n a2n_m a2n ref conductor

* Each section couples only neighbours, and ngspice logs that as an incomplete set of K couplings
* for every section. Decks set .option indverbosity=1 to keep that note out of the log.

* within each pair
Kv Lvp Lvn 0.08 $ edge-coupled pair, inductive coupling above the capacitive one
Ka1 La1p La1n 0.08
Ka2 La2p La2n 0.08
Cv vp vn 3.29f $ 4% capacitive coupling
Ca1 a1p a1n 3.29f
Ca2 a2p a2n 3.29f

* between pairs
* The inductive share is tuned against the capacitive one, and their difference sets the
* far-end crosstalk.
Kagg1 La1n Lvp 0.03175 $ far-end crosstalk 24.75 dB under the through path at 6 GHz
Kagg2 Lvn La2p 0.03175
Cagg1 a1n vp 2.51f $ half the inductive coupling ratio, as on a microstrip
Cagg2 vn a2p 2.51f
.ends section

* LADDER
X1 v_in_p v_in_n a1_in_p a1_in_n a2_in_p a2_in_n vp_1 vn_1 a1p_1 a1n_1 a2p_1 a2n_1 ref section
X2 vp_1 vn_1 a1p_1 a1n_1 a2p_1 a2n_1 vp_2 vn_2 a1p_2 a1n_2 a2p_2 a2n_2 ref section
X3 vp_2 vn_2 a1p_2 a1n_2 a2p_2 a2n_2 vp_3 vn_3 a1p_3 a1n_3 a2p_3 a2n_3 ref section
X4 vp_3 vn_3 a1p_3 a1n_3 a2p_3 a2n_3 vp_4 vn_4 a1p_4 a1n_4 a2p_4 a2n_4 ref section
X5 vp_4 vn_4 a1p_4 a1n_4 a2p_4 a2n_4 vp_5 vn_5 a1p_5 a1n_5 a2p_5 a2n_5 ref section
X6 vp_5 vn_5 a1p_5 a1n_5 a2p_5 a2n_5 vp_6 vn_6 a1p_6 a1n_6 a2p_6 a2n_6 ref section
X7 vp_6 vn_6 a1p_6 a1n_6 a2p_6 a2n_6 vp_7 vn_7 a1p_7 a1n_7 a2p_7 a2n_7 ref section
X8 vp_7 vn_7 a1p_7 a1n_7 a2p_7 a2n_7 vp_8 vn_8 a1p_8 a1n_8 a2p_8 a2n_8 ref section
X9 vp_8 vn_8 a1p_8 a1n_8 a2p_8 a2n_8 vp_9 vn_9 a1p_9 a1n_9 a2p_9 a2n_9 ref section
X10 vp_9 vn_9 a1p_9 a1n_9 a2p_9 a2n_9 vp_10 vn_10 a1p_10 a1n_10 a2p_10 a2n_10 ref section
X11 vp_10 vn_10 a1p_10 a1n_10 a2p_10 a2n_10 vp_11 vn_11 a1p_11 a1n_11 a2p_11 a2n_11 ref section
X12 vp_11 vn_11 a1p_11 a1n_11 a2p_11 a2n_11 vp_12 vn_12 a1p_12 a1n_12 a2p_12 a2n_12 ref section
X13 vp_12 vn_12 a1p_12 a1n_12 a2p_12 a2n_12 vp_13 vn_13 a1p_13 a1n_13 a2p_13 a2n_13 ref section
X14 vp_13 vn_13 a1p_13 a1n_13 a2p_13 a2n_13 vp_14 vn_14 a1p_14 a1n_14 a2p_14 a2n_14 ref section
X15 vp_14 vn_14 a1p_14 a1n_14 a2p_14 a2n_14 vp_15 vn_15 a1p_15 a1n_15 a2p_15 a2n_15 ref section
X16 vp_15 vn_15 a1p_15 a1n_15 a2p_15 a2n_15 vp_16 vn_16 a1p_16 a1n_16 a2p_16 a2n_16 ref section
X17 vp_16 vn_16 a1p_16 a1n_16 a2p_16 a2n_16 vp_17 vn_17 a1p_17 a1n_17 a2p_17 a2n_17 ref section
X18 vp_17 vn_17 a1p_17 a1n_17 a2p_17 a2n_17 vp_18 vn_18 a1p_18 a1n_18 a2p_18 a2n_18 ref section
X19 vp_18 vn_18 a1p_18 a1n_18 a2p_18 a2n_18 vp_19 vn_19 a1p_19 a1n_19 a2p_19 a2n_19 ref section
X20 vp_19 vn_19 a1p_19 a1n_19 a2p_19 a2n_19 vp_20 vn_20 a1p_20 a1n_20 a2p_20 a2n_20 ref section
X21 vp_20 vn_20 a1p_20 a1n_20 a2p_20 a2n_20 vp_21 vn_21 a1p_21 a1n_21 a2p_21 a2n_21 ref section
X22 vp_21 vn_21 a1p_21 a1n_21 a2p_21 a2n_21 vp_22 vn_22 a1p_22 a1n_22 a2p_22 a2n_22 ref section
X23 vp_22 vn_22 a1p_22 a1n_22 a2p_22 a2n_22 vp_23 vn_23 a1p_23 a1n_23 a2p_23 a2n_23 ref section
X24 vp_23 vn_23 a1p_23 a1n_23 a2p_23 a2n_23 vp_24 vn_24 a1p_24 a1n_24 a2p_24 a2n_24 ref section
X25 vp_24 vn_24 a1p_24 a1n_24 a2p_24 a2n_24 vp_25 vn_25 a1p_25 a1n_25 a2p_25 a2n_25 ref section
X26 vp_25 vn_25 a1p_25 a1n_25 a2p_25 a2n_25 vp_26 vn_26 a1p_26 a1n_26 a2p_26 a2n_26 ref section
X27 vp_26 vn_26 a1p_26 a1n_26 a2p_26 a2n_26 vp_27 vn_27 a1p_27 a1n_27 a2p_27 a2n_27 ref section
X28 vp_27 vn_27 a1p_27 a1n_27 a2p_27 a2n_27 v_out_p v_out_n a1_out_p a1_out_n a2_out_p a2_out_n ref section
.ends channel
