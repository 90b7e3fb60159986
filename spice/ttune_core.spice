* ttune_core: analog blocks of tapcoiltune

.subckt ttune_core VDDA VSS VDRV VGATE CLKC BIAS_EN INT_EN RUN CHG
+ PROW15 PROW14 PROW13 PROW12 PROW11 PROW10 PROW9 PROW8 PROW7 PROW6 PROW5 PROW4 PROW3 PROW2 PROW1 PROW0
+ PCOL15 PCOL14 PCOL13 PCOL12 PCOL11 PCOL10 PCOL9 PCOL8 PCOL7 PCOL6 PCOL5 PCOL4 PCOL3 PCOL2 PCOL1 PCOL0
+ NROW15 NROW14 NROW13 NROW12 NROW11 NROW10 NROW9 NROW8 NROW7 NROW6 NROW5 NROW4 NROW3 NROW2 NROW1 NROW0
+ NCOL15 NCOL14 NCOL13 NCOL12 NCOL11 NCOL10 NCOL9 NCOL8 NCOL7 NCOL6 NCOL5 NCOL4 NCOL3 NCOL2 NCOL1 NCOL0
+ WINN WINP SIGN LOSS DR SWN SWP VMID
+ RELN RELP STROBE OPENN OPENP HELDN HELDP DONE

* bias
xbias VDDA VSS BIAS_EN isnk1 isnk2 isrc1 isrc2 isrc3 bias

* triangle
xtri VDDA VSS CLKC sum vtri INT_EN tri
xopamp VDDA VSS vhalf sum vtri isrc1 BIAS_EN opamp
xservo VDDA VSS vtri vrefm sum isrc2 BIAS_EN INT_EN servo
xclkloss VDDA VSS CLKC BIAS_EN LOSS isrc3 clkloss

* references and taps
xdac VDDA VSS BIAS_EN vrefm vhalf vtunep vtunen
+ PROW15 PROW14 PROW13 PROW12 PROW11 PROW10 PROW9 PROW8 PROW7 PROW6 PROW5 PROW4 PROW3 PROW2 PROW1 PROW0
+ PCOL15 PCOL14 PCOL13 PCOL12 PCOL11 PCOL10 PCOL9 PCOL8 PCOL7 PCOL6 PCOL5 PCOL4 PCOL3 PCOL2 PCOL1 PCOL0
+ NROW15 NROW14 NROW13 NROW12 NROW11 NROW10 NROW9 NROW8 NROW7 NROW6 NROW5 NROW4 NROW3 NROW2 NROW1 NROW0
+ NCOL15 NCOL14 NCOL13 NCOL12 NCOL11 NCOL10 NCOL9 NCOL8 NCOL7 NCOL6 NCOL5 NCOL4 NCOL3 NCOL2 NCOL1 NCOL0
+ nc0 pc0 dac

* slices
xslicecore VDDA VSS vtri vtunep vtunen vrefm nc0 pc0 WINN WINP isnk1 isnk2 BIAS_EN slicecore

* switch gate paths
xlsgaten VDDA VGATE VSS WINN RUN gaten_open gaten_shut lsgate
xgatedrvn VGATE VSS gaten_shut gaten stage1n gatedrv
xswn SWN VMID gaten VSS swn
xlsgatep VDDA VGATE VSS WINP RUN gatep_open gatep_shut lsgate
xgatedrvp VGATE VSS gatep_open gatep stage1p gatedrv
xswp SWP VMID gatep VGATE swp

* sign sampler
xsample VDDA VGATE VSS RUN RELN RELP stage1n stage1p gaten gatep reset track OPENN OPENP HELDN HELDP sample
xdivider VDDA VSS RUN SWN SWP reset track heldsn heldsp divider
xstrongarm VDDA VSS heldsp heldsn STROBE RUN SIGN DONE strongarm

* drive
xlsdrv VDDA VDRV VSS CLKC RUN drive lsdrv
xclassd VDRV VSS drive DR classd

* mid rail
xvmid VDDA VGATE VSS VMID CHG vmid

.ends ttune_core
