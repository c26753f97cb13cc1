* Kudzu-drive sampling switch and sample capacitor
.subckt kd_sampler VDD VSS IN CS TRK TRKB

* transmission gate
XMN IN TRK CS VSS sg13_lv_nmos w=32u l=0.13u ng=8     $ carries the signal alone near 0.40 V, R_on x 2 pF near 1 ns at ss_cold
XMP IN TRKB CS VDD sg13_lv_pmos w=32u l=0.13u ng=8    $ cancels part of the NMOS charge injection

* sample capacitor
XCS CS VSS cap_cmim w=36.5u l=36.5u                   $ 2.0 pF of the ADC
.ends kd_sampler
