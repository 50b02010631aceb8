.include altzin_bias.sp
.include altzin_clkgen.sp
.include altzin_ccia.sp
.include altzin_comp.sp
.include altzin_cal.sp

.subckt altzin VDD VSS EN CLK INP INN VCALH VCALL OUTP OUTN DONE

xbias VDD VSS EN IB_OTA IB_CMFB VCM RDY altzin_bias
xclkgen VDD VSS CLK EN RDY CMP_D CHOP_D TRK_D RST_D CLKO ENO PH1 PH1B PH2 PH2B
+ Q1 Q1B Q2 Q2B TRK TRKB CKC RST RSTB PARK altzin_clkgen
xccia VDD VSS INP INN VCALH VCALL IB_OTA IB_CMFB VCM PH1 PH1B PH2 PH2B
+ Q1 Q1B Q2 Q2B TRK TRKB RST RSTB PARK D6 D5 D4 D3 D2 D1 D0 OAP OAN OUTP OUTN DEMP DEMN altzin_ccia
xcomp VDD VSS DEMP DEMN CKC DEC altzin_comp
xlogic CLKO ENO DEC CMP_D CHOP_D TRK_D RST_D DONE D6 D5 D4 D3 D2 D1 D0 altzin_cal_io

.ends altzin
