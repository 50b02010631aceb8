.include altzin_core.sp
.include altzin_ota.sp
.include altzin_vgbias.sp
.include altzin_dac.sp
.include altzin_demod.sp

.subckt altzin_ccia VDD VSS INP INN VCALH VCALL IB_OTA IB_CMFB VCM
+ PH1 PH1B PH2 PH2B Q1 Q1B Q2 Q2B TRK TRKB RST RSTB PARK
+ D6 D5 D4 D3 D2 D1 D0 OAP OAN OUTP OUTN DEMP DEMN

xcore VDD VSS INP INN PH1 PH1B PH2 PH2B VGP VGN TAIL D1P D1N OAP OAN altzin_core
xota VDD VSS IB_OTA IB_CMFB VCM TAIL D1P D1N OAP OAN OAP OAN altzin_ota
xvgbias VDD VSS VGP VGN OAP OAN RST RSTB altzin_vgbias
xdac VDD VSS VGP VGN VCALH VCALL Q1 PARK D6 D5 D4 D3 D2 D1 D0 altzin_dac
xdemod VDD VSS OAP OAN OUTP OUTN Q1 Q1B Q2 Q2B TRK TRKB DEMP DEMN altzin_demod

.ends altzin_ccia
