* lna: written by blocks/lna/lna.py from the catalog and blocks/lna/params.toml; do not edit
.subckt lna inp inn outp outn vocm ibias vdd vss
Xinput_MD1 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD2 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA1 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB1 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB2 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA2 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA3 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB3 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB4 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA4 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA5 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB5 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB6 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA6 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA7 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB7 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB8 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA8 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA9 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB9 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB10 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA10 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA11 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB11 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB12 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA12 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA13 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB13 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB14 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA14 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA15 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB15 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB16 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA16 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA17 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB17 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD3 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD4 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD5 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD6 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB18 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA18 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA19 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB19 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB20 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA20 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA21 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB21 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB22 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA22 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA23 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB23 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB24 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA24 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA25 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB25 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB26 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA26 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA27 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB27 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB28 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA28 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA29 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB29 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB30 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA30 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA31 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB31 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB32 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA32 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA33 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB33 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB34 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA34 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD7 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD8 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD9 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD10 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA35 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB35 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB36 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA36 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA37 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB37 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB38 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA38 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA39 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB39 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB40 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA40 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA41 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB41 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB42 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA42 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA43 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB43 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB44 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA44 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA45 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB45 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB46 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA46 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA47 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB47 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB48 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA48 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA49 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB49 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB50 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA50 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA51 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB51 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD11 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD12 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD13 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD14 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB52 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA52 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA53 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB53 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB54 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA54 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA55 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB55 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB56 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA56 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA57 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB57 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB58 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA58 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA59 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB59 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB60 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA60 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA61 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB61 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB62 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA62 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA63 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB63 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB64 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA64 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA65 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB65 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB66 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA66 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA67 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB67 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MB68 xb inn tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MA68 xa inp tail vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD15 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xinput_MD16 vdd vdd vdd vdd sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MD1 tail tail tail tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA1 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB1 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB2 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA2 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA3 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB3 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB4 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA4 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA5 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB5 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB6 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA6 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MD2 tail tail tail tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MD3 tail tail tail tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB7 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA7 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA8 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB8 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB9 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA9 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA10 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB10 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB11 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA11 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA12 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB12 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MD4 tail tail tail tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MD5 tail tail tail tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA13 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB13 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB14 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA14 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA15 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB15 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB16 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA16 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA17 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB17 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB18 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA18 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MD6 tail tail tail tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MD7 tail tail tail tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB19 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA19 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA20 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB20 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB21 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA21 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA22 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB22 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB23 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA23 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MA24 outn pcasc xa tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MB24 outp pcasc xb tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xcascode_MD8 tail tail tail tail sg13_hv_pmos w=30u l=0.5u ng=1 m=1
Xload_MD1 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MA1 outn gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MB1 outp gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MB2 outp gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MA2 outn gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MA3 outn gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MB3 outp gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MB4 outp gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MA4 outn gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MD2 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MD3 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MB5 outp gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MA5 outn gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MA6 outn gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MB6 outp gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MB7 outp gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MA7 outn gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MA8 outn gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MB8 outp gl vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xload_MD4 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
Xsense_RA1 outn xsense_a_1 vss rppd w=1u l=3.45u m=1 b=0
Xsense_RA2 sense xsense_a_1 vss rppd w=1u l=3.45u m=1 b=0
Xsense_RB1 outp xsense_b_1 vss rppd w=1u l=3.45u m=1 b=0
Xsense_RB2 sense xsense_b_1 vss rppd w=1u l=3.45u m=1 b=0
Xsense_dummy1 vss vss vss rppd w=1u l=3.45u m=1 b=0
Xsense_dummy2 vss vss vss rppd w=1u l=3.45u m=1 b=0
Xcc_C1 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C2 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C3 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C4 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C5 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C6 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C7 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C8 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C9 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C10 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C11 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C12 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C13 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C14 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C15 gl sense cap_cmim w=7.9u l=7.9u m=1
Xcc_C16 gl sense cap_cmim w=7.9u l=7.9u m=1
Xtail_MD1 vdd vdd vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO1 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO2 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO3 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO4 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO5 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO6 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO7 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO8 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO9 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO10 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MR1 xtail_xr pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO11 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO12 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO13 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO14 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO15 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO16 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO17 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO18 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO19 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MO20 xtail_xo pref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MD2 vdd vdd vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
Xtail_MD3 vdd vdd vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO1 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO2 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO3 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO4 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO5 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO6 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO7 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO8 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO9 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO10 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCR1 pref pcas xtail_xr vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO11 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO12 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO13 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO14 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO15 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO16 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO17 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO18 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO19 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MCO20 tail pcas xtail_xo vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xtail_MD4 vdd vdd vdd vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
Xbias_MD1 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_MO1 xbias_xo ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_MO2 xbias_xo ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_MR1 xbias_xr ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_MO3 xbias_xo ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_MR2 xbias_xr ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_MO4 xbias_xo ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_MO5 xbias_xo ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_MD2 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_MD3 vss vss vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_MCO1 pref ncas xbias_xo vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_MCO2 pref ncas xbias_xo vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_MCR1 ibias ncas xbias_xr vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_MCO3 pref ncas xbias_xo vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_MCR2 ibias ncas xbias_xr vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_MCO4 pref ncas xbias_xo vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_MCO5 pref ncas xbias_xo vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_MD4 vss vss vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xcmfb_MD1 vdd vdd vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xcmfb_MA1 cmd sense ctail vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xcmfb_MB1 gl vocm ctail vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xcmfb_MD2 vdd vdd vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xcmfb_MD3 vdd vdd vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xcmfb_MB2 gl vocm ctail vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xcmfb_MA2 cmd sense ctail vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xcmfb_MD4 vdd vdd vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xcmfb_load_MD1 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xcmfb_load_MO1 xcmfb_load_xo cmd vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xcmfb_load_MR1 xcmfb_load_xr cmd vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xcmfb_load_MR2 xcmfb_load_xr cmd vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xcmfb_load_MO2 xcmfb_load_xo cmd vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xcmfb_load_MD2 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xcmfb_load_MD3 vss vss vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xcmfb_load_MCO1 gl ncas xcmfb_load_xo vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xcmfb_load_MCR1 cmd ncas xcmfb_load_xr vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xcmfb_load_MCR2 cmd ncas xcmfb_load_xr vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xcmfb_load_MCO2 gl ncas xcmfb_load_xo vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xcmfb_load_MD4 vss vss vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_p_dummy_1 vdd vdd vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
Xbias_p_mp_cmfb_tail_1 xbias_p_ctail_x pref vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
Xbias_p_mp_cmfb_tail_2 xbias_p_ctail_x pref vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
Xbias_p_mp_cmfb_tail_3 xbias_p_ctail_x pref vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
Xbias_p_mp_cmfb_tail_4 xbias_p_ctail_x pref vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
Xbias_p_mp_pcasc_source_1 xbias_p_pcasc_x pref vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
Xbias_p_mp_pb_diode_1 pb pb vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xbias_p_mp_ncas_source_1 ncas pb vdd vdd sg13_hv_pmos w=4u l=1u ng=1 m=1
Xbias_p_mp_pcas_diode_1 pcas pcas vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
Xbias_p_dummy_2 vdd vdd vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=1
Xbias_p_dummy_3 vdd vdd vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xbias_p_mp_cmfb_tail_cascode_1 ctail pcas xbias_p_ctail_x vdd sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xbias_p_mp_cmfb_tail_cascode_2 ctail pcas xbias_p_ctail_x vdd sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xbias_p_mp_cmfb_tail_cascode_3 ctail pcas xbias_p_ctail_x vdd sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xbias_p_mp_cmfb_tail_cascode_4 ctail pcas xbias_p_ctail_x vdd sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xbias_p_mp_pcasc_source_cascode_1 pcasc pcas xbias_p_pcasc_x vdd sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xbias_p_dummy_4 vdd vdd vdd vdd sg13_hv_pmos w=5u l=0.5u ng=1 m=1
Xbias_n_dummy_1 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_n_mn_pb_sink_1 pb ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_n_mn_pcas_sink1_1 xbias_n_pcas_x1 ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_n_mn_pcas_sink2_1 xbias_n_pcas_x2 ibias vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_n_mn_ncas_diode_1 ncas ncas vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
Xbias_n_dummy_2 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
Xbias_n_dummy_3 vss vss vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_n_mn_pcas_sink1_cascode_1 pcas ncas xbias_n_pcas_x1 vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_n_mn_pcas_sink2_cascode_1 pcas ncas xbias_n_pcas_x2 vss sg13_hv_nmos w=5u l=1u ng=1 m=1
Xbias_n_mn_pcasc_diode_1 pcasc pcasc vss vss sg13_hv_nmos w=3u l=1u ng=1 m=1
Xbias_n_mn_pcasc_diode_2 pcasc pcasc vss vss sg13_hv_nmos w=3u l=1u ng=1 m=1
Xbias_n_dummy_4 vss vss vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1
.ends lna
