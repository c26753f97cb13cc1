* Kudzu-drive hv sampling switch and sample capacitor
.subckt kdh_sampler VDDH VSS IN CS TRK TRKB

* transmission gate
XMN IN TRK CS VSS sg13_hv_nmos w=40u l=0.45u ng=8    $ first cut, carries the signal alone near 1.70 V
XMP IN TRKB CS VDDH sg13_hv_pmos w=80u l=0.4u ng=16  $ first cut, carries the signal alone near 0.30 V

* sample capacitor
XCS CS VSS cap_cmim w=36.5u l=36.5u                  $ 2.0 pF of the ADC
.ends kdh_sampler
