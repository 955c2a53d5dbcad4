* decap: on-chip decoupling of the references and supplies, each damped against its bond wire
.subckt decap vrefp vcm avdd avss dvdd dvss

* vrefp, 30 pF
XRREF vrefp vrefp_cap avss rsil w=20u l=15.3u $ 5.8 ohm, sqrt(1 nH / 30 pF)
XMREF avss vrefp_cap avss avss sg13_lv_nmos w=1240u l=2u ng=124 ad=235.6p as=235.6p pd=1287.12u ps=1287.12u $ 30 pF at 1.0 V, slow_cold

* vcm, 30 pF
* The gate sits at 0.5 V, only just above threshold, so the area is sized on the 10.8 fF/um2 it gives there at slow_cold.
XRCM vcm vcm_cap avss rsil w=20u l=15.3u $ 5.8 ohm, sqrt(1 nH / 30 pF)
XMCM avss vcm_cap avss avss sg13_lv_nmos w=1400u l=2u ng=140 ad=266p as=266p pd=1453.2u ps=1453.2u $ 30 pF at 0.5 V, slow_cold

* avdd, 20 pF
XRAVDD avdd avdd_cap avss rsil w=20u l=18.9u $ 7.1 ohm, sqrt(1 nH / 20 pF)
XMAVDD avss avdd_cap avss avss sg13_lv_nmos w=820u l=2u ng=82 ad=155.8p as=155.8p pd=851.16u ps=851.16u $ 20 pF at 1.08 V, slow_cold

* dvdd, 150 pF
* Each clock edge draws a spike of about 4.3 mA at typical from the logic, faster than the bond wire can
* follow, so the pin dips by about that current times the damping resistor just as the comparator strobes.
* The resistor is therefore kept at 0.6 sqrt(L/C), and the capacitor is large enough to hold the damping
* factor at about 0.3.
XRDVDD dvdd dvdd_cap dvss rsil w=20u l=3u $ 1.5 ohm, pin dip about 7 mV at typical
XMDVDD dvss dvdd_cap dvss dvss sg13_lv_nmos w=6180u l=2u ng=618 ad=1174.2p as=1174.2p pd=6414.84u ps=6414.84u $ 150 pF at 1.08 V, slow_cold, sqrt(1 nH / 150 pF) = 2.6 ohm
.ends decap
