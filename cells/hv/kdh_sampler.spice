* Kudzu-drive hv sampling switch and sample capacitor
.subckt kdh_sampler VDDH VSS IN CS TRK TRKB

* transmission gate
XMN IN TRK CS VSS sg13_hv_nmos w=8u l=0.45u ng=2    $ carries most of the signal, R_on x 2.2 pF within 1.5 ns at 1.70 V, ss_cold, wcs cap
XMP IN TRKB CS VDDH sg13_hv_pmos w=8u l=0.4u ng=2   $ same width for equal overlap charge, lowers R_on above 1.3 V

* sample capacitor
XCS CS VSS cap_cmim w=36.5u l=36.5u                 $ 2.0 pF of the ADC
.ends kdh_sampler
