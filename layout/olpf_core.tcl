# A caller may set olpf_top to olpf_ota, olpf_ccii or olpf_bank_switches to draw that block alone.
if {![info exists olpf_top]} {set olpf_top olpf_core}
snap internal

# DEVICE TABLES
# W is the total width in um. A device drawn as several units (cells) or fingers is merged by LVS.
# Nets are the block's own, as in its schematic.
#   name      type  W     L   units fingers  D  G  S  B
set olpf_devices(olpf_ota) {
  XT1      n      1     4  1 1  TAIL    NB      VSS     VSS
  XT2      n      1     4  1 1  TAIL    NB      VSS     VSS
  XI1      n     40     2  4 1  CA      INP     TAIL    VSS
  XI2      n     40     2  4 1  CB      INN     TAIL    VSS
  XCA      nl     4   0.5  1 1  DA      VCAS    CA      VSS
  XCB      nl     4   0.5  1 1  DB      VCAS    CB      VSS
  XBP5     p   0.42    16  1 1  BP5     VCP     VDD     VDD
  XBP6     p   0.42    16  1 1  VCAS    VCP     BP5     VDD
  XBN4     n      1     4  1 1  VCAS    VCAS    TAIL    VSS
  XT3      n      1    16  1 1  TAIL    NB      VSS     VSS
  XPA      p     22     2  1 4  SA      DA      VDD     VDD
  XPCA     p      2   0.5  1 1  DA      VCP     SA      VDD
  XPA1     p     22     2  1 4  SA1     DA      VDD     VDD
  XPCA1    p      2   0.5  1 1  OUTP    VCP     SA1     VDD
  XPA2     p     22     2  1 4  SA2     DA      VDD     VDD
  XPCA2    p      2   0.5  1 1  GA      VCP     SA2     VDD
  XPB      p     22     2  1 4  SB      DB      VDD     VDD
  XPCB     p      2   0.5  1 1  DB      VCP     SB      VDD
  XPB1     p     22     2  1 4  SB1     DB      VDD     VDD
  XPCB1    p      2   0.5  1 1  OUTN    VCP     SB1     VDD
  XPB2     p     22     2  1 4  SB2     DB      VDD     VDD
  XPCB2    p      2   0.5  1 1  GB      VCP     SB2     VDD
  XNCA     n      2   0.5  1 1  GA      VCN     TA      VSS
  XNA      n    1.9    11  1 1  TA      GA      VSS     VSS
  XNCA1    n      2   0.5  1 1  OUTN    VCN     TA1     VSS
  XNA1     n    1.9    11  1 1  TA1     GA      VSS     VSS
  XNCB     n      2   0.5  1 1  GB      VCN     TB      VSS
  XNB      n    1.9    11  1 1  TB      GB      VSS     VSS
  XNCB1    n      2   0.5  1 1  OUTP    VCN     TB1     VSS
  XNB1     n    1.9    11  1 1  TB1     GB      VSS     VSS
  XBN1     n      1    16  1 1  VCP     NB      VSS     VSS
  XBP1     p   0.42    16  1 1  VCP     VCP     BP1     VDD
  XBP2     p   0.42    16  1 1  BP1     VCP     VDD     VDD
  XBP3     p   0.42    16  1 1  VCN     VCP     BP3     VDD
  XBP4     p   0.42    16  1 1  BP3     VCP     VDD     VDD
  XBN2     n   0.42    16  1 1  VCN     VCN     BN1     VSS
  XBN3     n   0.42    16  1 1  BN1     VCN     VSS     VSS
}

set olpf_devices(olpf_ccii) {
  xrefc    nl     2     1  1 1  pbias   rcas    refd    VSS
  xrefa    n      1     4  1 1  refd    NB      VSS     VSS
  xrefb    n      1     4  1 1  refd    NB      VSS     VSS
  xrcsa    p      2     4  1 1  rcas    PB      rcs_1   VDD
  xrcsb    p      2     4  1 1  rcs_1   PB      rcs_2   VDD
  xrcsc    p      2     4  1 1  rcs_2   PB      rcs_3   VDD
  xrcsd    p      2     4  1 1  rcs_3   PB      VDD     VDD
  xrcda    nl  0.42    20  1 1  rcas    rcas    rcd_1   VSS
  xrcdb    nl  0.42    20  1 1  rcd_1   rcas    rcd_2   VSS
  xrcdc    nl  0.42    20  1 1  rcd_2   rcas    VSS     VSS
  xpdc     pl     4     1  1 1  pbias   pcas    pdrain  VDD
  xpd1c    p      2   0.5  1 1  pdrain  pbias   pd1_2   VDD
  xpd1a    p     13    15  1 1  pd1_2   pbias   pd1_1   VDD
  xpd1b    p     13    15  1 1  pd1_1   pbias   VDD     VDD
  xpd2c    p      2   0.5  1 1  pdrain  pbias   pd2_2   VDD
  xpd2a    p     13    15  1 1  pd2_2   pbias   pd2_1   VDD
  xpd2b    p     13    15  1 1  pd2_1   pbias   VDD     VDD
  xpd3c    p      2   0.5  1 1  pdrain  pbias   pd3_2   VDD
  xpd3a    p     13    15  1 1  pd3_2   pbias   pd3_1   VDD
  xpd3b    p     13    15  1 1  pd3_1   pbias   VDD     VDD
  xpd4c    p      2   0.5  1 1  pdrain  pbias   pd4_2   VDD
  xpd4a    p     13    15  1 1  pd4_2   pbias   pd4_1   VDD
  xpd4b    p     13    15  1 1  pd4_1   pbias   VDD     VDD
  xpd5c    p      2   0.5  1 1  pdrain  pbias   pd5_2   VDD
  xpd5a    p     13    15  1 1  pd5_2   pbias   pd5_1   VDD
  xpd5b    p     13    15  1 1  pd5_1   pbias   VDD     VDD
  xpd6c    p      2   0.5  1 1  pdrain  pbias   pd6_2   VDD
  xpd6a    p     13    15  1 1  pd6_2   pbias   pd6_1   VDD
  xpd6b    p     13    15  1 1  pd6_1   pbias   VDD     VDD
  xpd7c    p      2   0.5  1 1  pdrain  pbias   pd7_2   VDD
  xpd7a    p     13    15  1 1  pd7_2   pbias   pd7_1   VDD
  xpd7b    p     13    15  1 1  pd7_1   pbias   VDD     VDD
  xpd8c    p      2   0.5  1 1  pdrain  pbias   pd8_2   VDD
  xpd8a    p     13    15  1 1  pd8_2   pbias   pd8_1   VDD
  xpd8b    p     13    15  1 1  pd8_1   pbias   VDD     VDD
  xpd9c    p      2   0.5  1 1  pdrain  pbias   pd9_2   VDD
  xpd9a    p     13    15  1 1  pd9_2   pbias   pd9_1   VDD
  xpd9b    p     13    15  1 1  pd9_1   pbias   VDD     VDD
  xpd10c   p      2   0.5  1 1  pdrain  pbias   pd10_2  VDD
  xpd10a   p     13    15  1 1  pd10_2  pbias   pd10_1  VDD
  xpd10b   p     13    15  1 1  pd10_1  pbias   VDD     VDD
  xpd11c   p      2   0.5  1 1  pdrain  pbias   pd11_2  VDD
  xpd11a   p     13    15  1 1  pd11_2  pbias   pd11_1  VDD
  xpd11b   p     13    15  1 1  pd11_1  pbias   VDD     VDD
  xpd12c   p      2   0.5  1 1  pdrain  pbias   pd12_2  VDD
  xpd12a   p     13    15  1 1  pd12_2  pbias   pd12_1  VDD
  xpd12b   p     13    15  1 1  pd12_1  pbias   VDD     VDD
  xns1c    p      2   0.5  1 1  nfeed   pbias   ns1_2   VDD
  xns1a    p     13    15  1 1  ns1_2   pbias   ns1_1   VDD
  xns1b    p     13    15  1 1  ns1_1   pbias   VDD     VDD
  xns2c    p      2   0.5  1 1  nfeed   pbias   ns2_2   VDD
  xns2a    p     13    15  1 1  ns2_2   pbias   ns2_1   VDD
  xns2b    p     13    15  1 1  ns2_1   pbias   VDD     VDD
  xnsc     pl     2     1  1 1  nbias   pcas    nfeed   VDD
  xndc     nl     4     1  1 1  nbias   ncas    ndrain  VSS
  xnd1a    n      4    20  1 1  ndrain  nbias   nd1_1   VSS
  xnd1b    n      4    20  1 1  nd1_1   nbias   nd1_2   VSS
  xnd1c    n      4    20  1 1  nd1_2   nbias   VSS     VSS
  xnd2a    n      4    20  1 1  ndrain  nbias   nd2_1   VSS
  xnd2b    n      4    20  1 1  nd2_1   nbias   nd2_2   VSS
  xnd2c    n      4    20  1 1  nd2_2   nbias   VSS     VSS
  xcbsc    p      2   0.5  1 1  ncas    pbias   cbs_2   VDD
  xcbsa    p     13    15  1 1  cbs_2    pbias   cbs_1   VDD
  xcbsb    p     13    15  1 1  cbs_1   pbias   VDD     VDD
  xcbna    nl  0.42    20  1 1  ncas    ncas    cbn_1   VSS
  xcbnb    nl  0.42    20  1 1  cbn_1   ncas    cbn_2   VSS
  xcbnc    nl  0.42    20  1 1  cbn_2   ncas    cbn_3   VSS
  xcbnd    nl  0.42    20  1 1  cbn_3   ncas    VSS     VSS
  xcbka    n      1     4  1 1  pcas    NB      cbk_1   VSS
  xcbkb    n      1     4  1 1  cbk_1   NB      cbk_2   VSS
  xcbkc    n      1     4  1 1  cbk_2   NB      cbk_3   VSS
  xcbkd    n      1     4  1 1  cbk_3   NB      cbk_4   VSS
  xcbke    n      1     4  1 1  cbk_4   NB      cbk_5   VSS
  xcbkf    n      1     4  1 1  cbk_5   NB      VSS     VSS
  xcbp     pl  0.42    20  1 1  pcas    pcas    VDD     VDD
  xsb1c    p      2   0.5  1 1  ngate   pbias   sb1_2   VDD
  xsb1a    p     13    15  1 1  sb1_2   pbias   sb1_1   VDD
  xsb1b    p     13    15  1 1  sb1_1   pbias   VDD     VDD
  xsb2c    p      2   0.5  1 1  ngate   pbias   sb2_2   VDD
  xsb2a    p     13    15  1 1  sb2_2   pbias   sb2_1   VDD
  xsb2b    p     13    15  1 1  sb2_1   pbias   VDD     VDD
  xsb3c    p      2   0.5  1 1  ngate   pbias   sb3_2   VDD
  xsb3a    p     13    15  1 1  sb3_2   pbias   sb3_1   VDD
  xsb3b    p     13    15  1 1  sb3_1   pbias   VDD     VDD
  xsb4c    p      2   0.5  1 1  ngate   pbias   sb4_2   VDD
  xsb4a    p     13    15  1 1  sb4_2   pbias   sb4_1   VDD
  xsb4b    p     13    15  1 1  sb4_1   pbias   VDD     VDD
  xd1a     nl    40     1  1 4  ngate   ngate   nmid    VSS
  xd1b     nl    40     1  1 4  ngate   ngate   nmid    VSS
  xd1c     nl    40     1  1 4  ngate   ngate   nmid    VSS
  xd1d     nl    40     1  1 4  ngate   ngate   nmid    VSS
  xd2a     nl    20     1  1 2  nmid    nmid    nlow    VSS
  xd2b     nl    20     1  1 2  nmid    nmid    nlow    VSS
  xd2c     nl    20     1  1 2  nmid    nmid    nlow    VSS
  xd2d     nl    20     1  1 2  nmid    nmid    nlow    VSS
  xnya     nl    20     1  1 2  nyd     Y       nlow    VSS
  xnyb     nl    20     1  1 2  nyd     Y       nlow    VSS
  xnyc     nl    20     1  1 2  nyd     Y       nlow    VSS
  xnyd     nl    20     1  1 2  nyd     Y       nlow    VSS
  xnk      nl    40     1  1 4   VDD     ngate   nyd     VSS
  xsn1a    n      4    20  1 1  nlow    nbias   sn1_1   VSS
  xsn1b    n      4    20  1 1  sn1_1   nbias   sn1_2   VSS
  xsn1c    n      4    20  1 1  sn1_2   nbias   VSS     VSS
  xsn2a    n      4    20  1 1  nlow    nbias   sn2_1   VSS
  xsn2b    n      4    20  1 1  sn2_1   nbias   sn2_2   VSS
  xsn2c    n      4    20  1 1  sn2_2   nbias   VSS     VSS
  xsn3a    n      4    20  1 1  nlow    nbias   sn3_1   VSS
  xsn3b    n      4    20  1 1  sn3_1   nbias   sn3_2   VSS
  xsn3c    n      4    20  1 1  sn3_2   nbias   VSS     VSS
  xsn4a    n      4    20  1 1  nlow    nbias   sn4_1   VSS
  xsn4b    n      4    20  1 1  sn4_1   nbias   sn4_2   VSS
  xsn4c    n      4    20  1 1  sn4_2   nbias   VSS     VSS
  xsn5a    n      4    20  1 1  nlow    nbias   sn5_1   VSS
  xsn5b    n      4    20  1 1  sn5_1   nbias   sn5_2   VSS
  xsn5c    n      4    20  1 1  sn5_2   nbias   VSS     VSS
  xsn6a    n      4    20  1 1  nlow    nbias   sn6_1   VSS
  xsn6b    n      4    20  1 1  sn6_1   nbias   sn6_2   VSS
  xsn6c    n      4    20  1 1  sn6_2   nbias   VSS     VSS
  xsn7a    n      4    20  1 1  nlow    nbias   sn7_1   VSS
  xsn7b    n      4    20  1 1  sn7_1   nbias   sn7_2   VSS
  xsn7c    n      4    20  1 1  sn7_2   nbias   VSS     VSS
  xsn8a    n      4    20  1 1  nlow    nbias   sn8_1   VSS
  xsn8b    n      4    20  1 1  sn8_1   nbias   sn8_2   VSS
  xsn8c    n      4    20  1 1  sn8_2   nbias   VSS     VSS
  xsp1c    p      2   0.5  1 1  phigh   pbias   sp1_2   VDD
  xsp1a    p     13    15  1 1  sp1_2   pbias   sp1_1   VDD
  xsp1b    p     13    15  1 1  sp1_1   pbias   VDD     VDD
  xsp2c    p      2   0.5  1 1  phigh   pbias   sp2_2   VDD
  xsp2a    p     13    15  1 1  sp2_2   pbias   sp2_1   VDD
  xsp2b    p     13    15  1 1  sp2_1   pbias   VDD     VDD
  xsp3c    p      2   0.5  1 1  phigh   pbias   sp3_2   VDD
  xsp3a    p     13    15  1 1  sp3_2   pbias   sp3_1   VDD
  xsp3b    p     13    15  1 1  sp3_1   pbias   VDD     VDD
  xsp4c    p      2   0.5  1 1  phigh   pbias   sp4_2   VDD
  xsp4a    p     13    15  1 1  sp4_2   pbias   sp4_1   VDD
  xsp4b    p     13    15  1 1  sp4_1   pbias   VDD     VDD
  xsp5c    p      2   0.5  1 1  phigh   pbias   sp5_2   VDD
  xsp5a    p     13    15  1 1  sp5_2   pbias   sp5_1   VDD
  xsp5b    p     13    15  1 1  sp5_1   pbias   VDD     VDD
  xsp6c    p      2   0.5  1 1  phigh   pbias   sp6_2   VDD
  xsp6a    p     13    15  1 1  sp6_2   pbias   sp6_1   VDD
  xsp6b    p     13    15  1 1  sp6_1   pbias   VDD     VDD
  xpya     pl    60     2  1 6  pyd     Y       phigh   phigh
  xpyb     pl    60     2  1 6  pyd     Y       phigh   phigh
  xpyc     pl    60     2  1 6  pyd     Y       phigh   phigh
  xe1a     pl    60     2  1 6  pmid    pmid    phigh   phigh
  xe1b     pl    60     2  1 6  pmid    pmid    phigh   phigh
  xe1c     pl    60     2  1 6  pmid    pmid    phigh   phigh
  xe2a     pl    60     2  1 6  pgate   pgate   pmid    pyd
  xe2b     pl    60     2  1 6  pgate   pgate   pmid    pyd
  xe2c     pl    60     2  1 6  pgate   pgate   pmid    pyd
  xpka     pl    60     2  1 6  VSS     pgate   pyd     pyd
  xpkb     pl    60     2  1 6  VSS     pgate   pyd     pyd
  xpkc     pl    60     2  1 6  VSS     pgate   pyd     pyd
  xsa1a    n      4    20  1 1  pgate   nbias   sa1_1   VSS
  xsa1b    n      4    20  1 1  sa1_1   nbias   sa1_2   VSS
  xsa1c    n      4    20  1 1  sa1_2   nbias   VSS     VSS
  xsa2a    n      4    20  1 1  pgate   nbias   sa2_1   VSS
  xsa2b    n      4    20  1 1  sa2_1   nbias   sa2_2   VSS
  xsa2c    n      4    20  1 1  sa2_2   nbias   VSS     VSS
  xsa3a    n      4    20  1 1  pgate   nbias   sa3_1   VSS
  xsa3b    n      4    20  1 1  sa3_1   nbias   sa3_2   VSS
  xsa3c    n      4    20  1 1  sa3_2   nbias   VSS     VSS
  xmn      nl    40     1  1 4  foldn   ngate   X       VSS
  xmp      pl    60     2  1 6  foldp   pgate   X       pyd
  xbp1c    p      2   0.5  1 1  foldn   pbias   bp1_2   VDD
  xbp1a    p     13    15  1 1  bp1_2   pbias   bp1_1   VDD
  xbp1b    p     13    15  1 1  bp1_1   pbias   VDD     VDD
  xbp2c    p      2   0.5  1 1  foldn   pbias   bp2_2   VDD
  xbp2a    p     13    15  1 1  bp2_2   pbias   bp2_1   VDD
  xbp2b    p     13    15  1 1  bp2_1   pbias   VDD     VDD
  xfn      pl     4     1  1 1  dn      fngate  foldn   foldn
  xfngs1c  p      2   0.5  1 1  ngate   pbias   fngs1_2 VDD
  xfngs1a  p     13    15  1 1  fngs1_2   pbias   fngs1_1 VDD
  xfngs1b  p     13    15  1 1  fngs1_1 pbias   VDD     VDD
  xfng     pl     4     1  1 1  fngate  fngate  ngate   ngate
  xfngka   n      4    20  1 1  fngate  nbias   fngk_1  VSS
  xfngkb   n      4    20  1 1  fngk_1  nbias   fngk_2  VSS
  xfngkc   n      4    20  1 1  fngk_2  nbias   VSS     VSS
  xbn1a    n      4    20  1 1  foldp   nbias   bn1_1   VSS
  xbn1b    n      4    20  1 1  bn1_1   nbias   bn1_2   VSS
  xbn1c    n      4    20  1 1  bn1_2   nbias   VSS     VSS
  xbn2a    n      4    20  1 1  foldp   nbias   bn2_1   VSS
  xbn2b    n      4    20  1 1  bn2_1   nbias   bn2_2   VSS
  xbn2c    n      4    20  1 1  bn2_2   nbias   VSS     VSS
  xfp      nl     2     1  1 1  dp      fgate   foldp   VSS
  xfgsc    p      2   0.5  1 1  fgate   pbias   fgs_2   VDD
  xfgsa    p     13    15  1 1  fgs_2   pbias   fgs_1   VDD
  xfgsb    p     13    15  1 1  fgs_1   pbias   VDD     VDD
  xdca     pl    13    15  1 1  VDD     pbias   VDD     VDD
  xdcb     pl    13    15  1 1  VDD     pbias   VDD     VDD
  xdcc     pl    13    15  1 1  VDD     pbias   VDD     VDD
  xdcd     pl    13    15  1 1  VDD     pbias   VDD     VDD
  xfg      nl     2     1  1 1  fgate   fgate   pgate   VSS
  xfgka    n      4    20  1 1  pgate   nbias   fgk_1   VSS
  xfgkb    n      4    20  1 1  fgk_1   nbias   fgk_2   VSS
  xfgkc    n      4    20  1 1  fgk_2   nbias   VSS     VSS
  xm1c     nl     1     1  1 1  dn      ncas    cn1     VSS
  xm1      n    0.6    20  1 1  cn1     dn      VSS     VSS
  xzpnc    nl     1     1  1 1  ZP      ncas    cn2     VSS
  xzpn     n    0.6    20  1 1  cn2     dn      VSS     VSS
  xtnc     nl     1     1  1 1  tp      ncas    cn3     VSS
  xtn      n    0.6    20  1 1  cn3     dn      VSS     VSS
  xm2c     pl     2     1  1 1  dp      pcas    cp1     VDD
  xm2      p     60   1.5  2 4  cp1     dp      VDD     VDD
  xzppc    pl     2     1  1 1  ZP      pcas    cp2     VDD
  xzpp     p     60   1.5  2 4  cp2     dp      VDD     VDD
  xtpc     pl     2     1  1 1  tn      pcas    cp3     VDD
  xtp      p     60   1.5  2 4  cp3     dp      VDD     VDD
  xu1c     pl     2     1  1 1  tp      pcas    cp4     VDD
  xu1      p      8   1.2  2 1  cp4     tp      VDD     VDD
  xznpc    pl     2     1  1 1  ZN      pcas    cp5     VDD
  xznp     p      8   1.2  2 1  cp5     tp      VDD     VDD
  xu2c     nl     1     1  1 1  tn      ncas    cn4     VSS
  xu2      n      1    10  2 1  cn4     tn      VSS     VSS
  xznnc    nl     1     1  1 1  ZN      ncas    cn5     VSS
  xznn     n      1    10  2 1  cn5     tn      VSS     VSS
}

set olpf_devices(olpf_bank_switches) {
  XDC0/XN1  n   0.42  0.15  1 1  CONN0P  CONN0   VSS     VSS
  XDC0/XP1  p   0.84  0.15  1 1  CONN0P  CONN0   VDD     VDD
  XDC0/XN2  n   0.42  0.15  1 1  CONN0N  CONN0P  VSS     VSS
  XDC0/XP2  p   0.84  0.15  1 1  CONN0N  CONN0P  VDD     VDD
  XDH0/XN1  n   0.42  0.15  1 1  HOLD0P  HOLD0   VSS     VSS
  XDH0/XP1  p   0.84  0.15  1 1  HOLD0P  HOLD0   VDD     VDD
  XDH0/XN2  n   0.42  0.15  1 1  HOLD0N  HOLD0P  VSS     VSS
  XDH0/XP2  p   0.84  0.15  1 1  HOLD0N  HOLD0P  VDD     VDD
  XDC1/XN1  n   0.42  0.15  1 1  CONN1P  CONN1   VSS     VSS
  XDC1/XP1  p   0.84  0.15  1 1  CONN1P  CONN1   VDD     VDD
  XDC1/XN2  n   0.42  0.15  1 1  CONN1N  CONN1P  VSS     VSS
  XDC1/XP2  p   0.84  0.15  1 1  CONN1N  CONN1P  VDD     VDD
  XDH1/XN1  n   0.42  0.15  1 1  HOLD1P  HOLD1   VSS     VSS
  XDH1/XP1  p   0.84  0.15  1 1  HOLD1P  HOLD1   VDD     VDD
  XDH1/XN2  n   0.42  0.15  1 1  HOLD1N  HOLD1P  VSS     VSS
  XDH1/XP2  p   0.84  0.15  1 1  HOLD1N  HOLD1P  VDD     VDD
  XDC2/XN1  n   0.42  0.15  1 1  CONN2P  CONN2   VSS     VSS
  XDC2/XP1  p   0.84  0.15  1 1  CONN2P  CONN2   VDD     VDD
  XDC2/XN2  n   0.42  0.15  1 1  CONN2N  CONN2P  VSS     VSS
  XDC2/XP2  p   0.84  0.15  1 1  CONN2N  CONN2P  VDD     VDD
  XDH2/XN1  n   0.42  0.15  1 1  HOLD2P  HOLD2   VSS     VSS
  XDH2/XP1  p   0.84  0.15  1 1  HOLD2P  HOLD2   VDD     VDD
  XDH2/XN2  n   0.42  0.15  1 1  HOLD2N  HOLD2P  VSS     VSS
  XDH2/XP2  p   0.84  0.15  1 1  HOLD2N  HOLD2P  VDD     VDD
  XSC0/XN   nl  0.5   0.15  1 1  G0      CONN0N  TOP     VSS
  XSC0/XP   pl  1     0.35  1 1  G0      CONN0P  TOP     HOLDV
  XSH0/XN   nl  0.5   0.15  1 1  G0      HOLD0N  HOLDV   VSS
  XSH0/XP   pl  1     0.35  1 1  G0      HOLD0P  HOLDV   HOLDV
  XSC1a/XN  nl  0.5   0.15  1 1  G1      CONN1N  TOP     VSS
  XSC1a/XP  pl  1     0.35  1 1  G1      CONN1P  TOP     HOLDV
  XSC1b/XN  nl  0.5   0.15  1 1  G1      CONN1N  TOP     VSS
  XSC1b/XP  pl  1     0.35  1 1  G1      CONN1P  TOP     HOLDV
  XSH1a/XN  nl  0.5   0.15  1 1  G1      HOLD1N  HOLDV   VSS
  XSH1a/XP  pl  1     0.35  1 1  G1      HOLD1P  HOLDV   HOLDV
  XSH1b/XN  nl  0.5   0.15  1 1  G1      HOLD1N  HOLDV   VSS
  XSH1b/XP  pl  1     0.35  1 1  G1      HOLD1P  HOLDV   HOLDV
  XSC2a/XN  nl  0.5   0.15  1 1  G2      CONN2N  TOP     VSS
  XSC2a/XP  pl  1     0.35  1 1  G2      CONN2P  TOP     HOLDV
  XSC2b/XN  nl  0.5   0.15  1 1  G2      CONN2N  TOP     VSS
  XSC2b/XP  pl  1     0.35  1 1  G2      CONN2P  TOP     HOLDV
  XSC2c/XN  nl  0.5   0.15  1 1  G2      CONN2N  TOP     VSS
  XSC2c/XP  pl  1     0.35  1 1  G2      CONN2P  TOP     HOLDV
  XSC2d/XN  nl  0.5   0.15  1 1  G2      CONN2N  TOP     VSS
  XSC2d/XP  pl  1     0.35  1 1  G2      CONN2P  TOP     HOLDV
  XSH2a/XN  nl  0.5   0.15  1 1  G2      HOLD2N  HOLDV   VSS
  XSH2a/XP  pl  1     0.35  1 1  G2      HOLD2P  HOLDV   HOLDV
  XSH2b/XN  nl  0.5   0.15  1 1  G2      HOLD2N  HOLDV   VSS
  XSH2b/XP  pl  1     0.35  1 1  G2      HOLD2P  HOLDV   HOLDV
  XSH2c/XN  nl  0.5   0.15  1 1  G2      HOLD2N  HOLDV   VSS
  XSH2c/XP  pl  1     0.35  1 1  G2      HOLD2P  HOLDV   HOLDV
  XSH2d/XN  nl  0.5   0.15  1 1  G2      HOLD2N  HOLDV   VSS
  XSH2d/XP  pl  1     0.35  1 1  G2      HOLD2P  HOLDV   HOLDV
}

set olpf_devices(olpf_r1_trim) {
  XRN0     nl     1  0.15  1 1  B       N0G     U1      VSS
  XRP0     pl     8  0.35  1 1  B       TRIM0   U1      WELL
  XRN1     nl     1  0.15  1 1  U1      N1G     U3      VSS
  XRP1     pl     8  0.35  1 1  U1      TRIM1   U3      WELL
  XRN2     nl     1  0.15  1 1  U3      N2G     U7      VSS
  XRP2     pl     8  0.35  1 1  U3      TRIM2   U7      WELL
  XRN3     nl     1  0.15  1 1  U7      N3G     U15     VSS
  XRP3     pl     8  0.35  1 1  U7      TRIM3   U15     WELL
  XRN4     nl     1  0.15  1 1  U15     N4G     U31     VSS
  XRP4     pl     8  0.35  1 1  U15     TRIM4   U31     WELL
  XRI0N    n   0.42  0.15  1 1  N0G     TRIM0   VSS     VSS
  XRI0P    p   0.84  0.15  1 1  N0G     TRIM0   VDD     VDD
  XRI1N    n   0.42  0.15  1 1  N1G     TRIM1   VSS     VSS
  XRI1P    p   0.84  0.15  1 1  N1G     TRIM1   VDD     VDD
  XRI2N    n   0.42  0.15  1 1  N2G     TRIM2   VSS     VSS
  XRI2P    p   0.84  0.15  1 1  N2G     TRIM2   VDD     VDD
  XRI3N    n   0.42  0.15  1 1  N3G     TRIM3   VSS     VSS
  XRI3P    p   0.84  0.15  1 1  N3G     TRIM3   VDD     VDD
  XRI4N    n   0.42  0.15  1 1  N4G     TRIM4   VSS     VSS
  XRI4P    p   0.84  0.15  1 1  N4G     TRIM4   VDD     VDD
}

# PLACEMENT
# Rows from the bottom up. A name given n times is placed as n units, and ~NAME is a dummy of
# one unit of NAME with every terminal on the rail.
set olpf_rows(olpf_bank_switches) {
  {XDC0/XN1 XDC0/XN2 XDH0/XN1 XDH0/XN2 XDC1/XN1 XDC1/XN2 XDH1/XN1 XDH1/XN2 XDC2/XN1 XDC2/XN2 XDH2/XN1 XDH2/XN2
   XSC0/XN XSH0/XN XSC1a/XN XSC1b/XN XSH1a/XN XSH1b/XN XSC2a/XN XSC2b/XN XSC2c/XN XSC2d/XN XSH2a/XN XSH2b/XN XSH2c/XN XSH2d/XN}
  {XDC0/XP1 XDC0/XP2 XDH0/XP1 XDH0/XP2 XDC1/XP1 XDC1/XP2 XDH1/XP1 XDH1/XP2 XDC2/XP1 XDC2/XP2 XDH2/XP1 XDH2/XP2
   XSC0/XP XSH0/XP XSC1a/XP XSC1b/XP XSH1a/XP XSH1b/XP XSC2a/XP XSC2b/XP XSC2c/XP XSC2d/XP XSH2a/XP XSH2b/XP XSH2c/XP XSH2d/XP}
}

set olpf_rows(olpf_r1_trim) {
  {XRN0 XRP0 XRN1 XRP1 XRN2 XRP2 XRN3 XRP3 XRN4 XRP4 XRI0N XRI0P XRI1N XRI1P XRI2N XRI2P XRI3N XRI3P XRI4N XRI4P}
}

set olpf_rows(olpf_ota) {
  {~XI1 XI1 XI2 XI2 XI1 XI2 XI1 XI1 XI2 ~XI1}
  {XT1 XT2 XT3 XBN4 ~XCA XCA XCB ~XCA XBN1 XBN2 XBN3}
  {~XNA XNA XNB XNB1 XNA1 ~XNA ~XNCA XNCA XNCB XNCB1 XNCA1 ~XNCA}
  {~XPA XPA1 XPB2 XPA XPB XPA2 XPB1 ~XPA}
  {~XPCA XPCA1 XPCB2 XPCA XPCB XPCA2 XPCB1 ~XPCA XBP1 XBP2 XBP3 XBP4 XBP5 XBP6}
}

set olpf_rows(olpf_ccii) {
  {~xm1 xtn xm1 xzpn ~xm1 ~xu2 xu2 xznn xznn xu2 ~xu2}
  {~xm1c xtnc xm1c xzpnc ~xm1c ~xu2c xu2c xznnc ~xu2c}
  {~xm2 xtp xm2 xzpp xzpp xm2 xtp ~xm2 ~xu1 xu1 xznp xznp xu1 ~xu1}
  {~xm2c xtpc xm2c xzppc ~xm2c ~xu1c xu1c xznpc ~xu1c}
  {xd1a xd1b xd2a xnya xd2b xnyb xmn xnyc xd2c xnyd xd2d xd1c xd1d xnk}
  {xe1a xpya xe1b xpyb xe1c xpyc}
  {xpka xe2a xmp xe2b xpkb xe2c xpkc}
  {xrefa xrefb xcbka xcbkb xcbkc xcbkd xcbke xcbkf xrefc xndc xfp xfg}
  {xrcda xrcdb xrcdc xcbna xcbnb xcbnc xcbnd}
  {xrcsa xrcsb xrcsc xrcsd xpdc xnsc xfn xfng xcbp}
  {xnd1a xnd1b xnd1c xnd2a xnd2b xnd2c xfngka xfngkb xfngkc}
  {xsn1a xsn1b xsn1c xsn2a xsn2b xsn2c xsn3a xsn3b xsn3c}
  {xsn4a xsn4b xsn4c xsn5a xsn5b xsn5c xsn6a xsn6b xsn6c}
  {xsn7a xsn7b xsn7c xsn8a xsn8b xsn8c xsa1a xsa1b xsa1c}
  {xsa2a xsa2b xsa2c xsa3a xsa3b xsa3c xbn1a xbn1b xbn1c}
  {xbn2a xbn2b xbn2c xfgka xfgkb xfgkc xdcc xdcd}
  {xpd1a xpd1b xpd2a xpd2b xpd3a xpd3b xpd4a xpd4b xpd5a xpd5b}
  {xpd6a xpd6b xpd7a xpd7b xpd8a xpd8b xpd9a xpd9b xpd10a xpd10b}
  {xpd11a xpd11b xpd12a xpd12b xns1a xns1b xns2a xns2b xcbsa xcbsb}
  {xsb1a xsb1b xsb2a xsb2b xsb3a xsb3b xsb4a xsb4b xfngs1a xfngs1b}
  {xsp1a xsp1b xsp2a xsp2b xsp3a xsp3b xsp4a xsp4b xsp5a xsp5b}
  {xsp6a xsp6b xbp1a xbp1b xbp2a xbp2b xfgsa xfgsb xdca xdcb}
  {xsb1c xsb2c xsb3c xsb4c xfngs1c xsp1c xsp2c xsp3c xsp4c xsp5c xsp6c}
  {xpd1c xpd2c xpd3c xpd4c xpd5c xpd6c xpd7c xpd8c xpd9c}
  {xpd10c xpd11c xpd12c xns1c xns2c xcbsc xbp1c xbp2c xfgsc}
}

# BLOCK PORTS
# Each block port and the core net it lands on. The other nets of a block stay inside it.
set olpf_ports(olpf_bank_switches) {TOP VC HOLDV VMID CONN0 CONN0 CONN1 CONN1 CONN2 CONN2
  HOLD0 HOLD0 HOLD1 HOLD1 HOLD2 HOLD2 G0 G0 G1 G1 G2 G2 VDD VDD VSS VSS}
set olpf_ports(olpf_r1_trim) {B VOUT WELL VMID TRIM0 TRIM0 TRIM1 TRIM1 TRIM2 TRIM2 TRIM3 TRIM3 TRIM4 TRIM4 VDD VDD VSS VSS}
set olpf_ports(olpf_ota) {INP VC INN VMID OUTP VOUT OUTN N1 VDD VDD VSS VSS NB NB}
set olpf_ports(olpf_ccii) {Y N1 X X ZP VC ZN VOUT VDD VDD VSS VSS NB NB PB PB}
set olpf_ports(olpf_core) {N1 N1 VOUT VOUT VMID VMID CONN0 CONN0 CONN1 CONN1 CONN2 CONN2
  HOLD0 HOLD0 HOLD1 HOLD1 HOLD2 HOLD2 TRIM0 TRIM0 TRIM1 TRIM1 TRIM2 TRIM2 TRIM3 TRIM3 TRIM4 TRIM4
  VDD VDD VSS VSS NB NB PB PB}

# PASSIVE CELLS
# layout/olpf_bank_rz.tcl and layout/olpf_r1.tcl draw these cells and give each pin's layer and box
# in olpf_pins(CELL,PIN), in um. The body of R1 is the substrate, tied by the VSS taps.
set olpf_passives {
  xcl_array olpf_bank_rz_array {TOP VC G0 G0 G1 G1 G2 G2 RET VMID}
  xr1       olpf_r1_trim       {A X B VOUT U1 olpf_r1_trim/U1 U3 olpf_r1_trim/U3 U7 olpf_r1_trim/U7
                                U15 olpf_r1_trim/U15 U31 olpf_r1_trim/U31}
}

# DRAWING RULES
# Lengths in nm. Magic's internal grid is 5 nm here.
set gap 1400             ;# between cells, over the 1.27 um well spacing
set strap_half 130       ;# metal2 straps, 0.26 um
set track_pitch 800      ;# metal3 tracks, 0.4 um wide
set track_half 200
set spine_pitch 800      ;# metal2 spine and shield columns, 0.4 um wide
set sensitive {N1 VC VOUT X}   ;# N1, VC and VOUT may take at most 20 fF from VDD
array set model {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}

proc rect {layer x0 y0 x1 y1} {
  box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
  paint $layer
}

proc square {layer x y half} {
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# DEVICE CELLS
# One cell per type and size, from the kit's generator with its guard ring. Each terminal gets a
# via1 at a point of its own (stripe tops, the gate bar's right end, the ring's left side), from
# which a metal2 strap runs up to the channel. Stripes alternate S, D, S from the left.
proc device_cell {type w l nf} {
  global model cells
  set name [string map {. p} "${type}_w${w}_l${l}_f${nf}"]
  if {[info exists cells($name)]} {return $name}
  load $name -silent
  box values 0 0 0 0
  set generator sky130::sky130_fd_pr__$model($type)

  # The wide, long pfets (the P units of the CCII and its decap, all on pbias) have one row of gate contacts, on
  # top, and their gate via sits on the generator's own bar inside the well. Each bottom row and bar
  # outside the well gave a gate about 0.8 fF to the substrate, which moves pbias off VDD and costs
  # supply rejection. Without the bottom row the generator moves the diffusion down by 180 nm.
  set long_p [expr {$type in {p pl} && $w >= 10 && $l >= 10}]
  set options [list w $w l $l nf $nf]
  if {$long_p} {lappend options botc 0}
  ${generator}_draw [dict merge [${generator}_defaults] $options]

  set ring [lmap v [property FIXED_BBOX] {expr {$v * 5}}]
  set width [expr {round($w * 1000)}]
  set pitch [expr {round($l * 1000) + 290}]
  set top [expr {$long_p ? $width / 2 - 180 : $width / 2}]
  set straps {}

  # source and drain
  for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {(2 * $k - $nf) * $pitch / 2}]
    rect metal1 [expr {$x - 130}] [expr {$top - 320}] [expr {$x + 130}] $top
    rect via1 [expr {$x - 130}] [expr {$top - 290}] [expr {$x + 130}] [expr {$top - 30}]
    lappend straps [expr {$k % 2 ? "D" : "S"}] $x [expr {$top - 320}]
  }

  # gate bars over the poly contacts
  # The bottom bar only gives the short devices' bottom contacts their minimum metal1 area.
  if {$long_p} {
    set xg 0
    set yg [expr {$top + 320}]
  } else {
    set xg [expr {[lindex $ring 2] + 600}]
    set yg [expr {$top + 275}]
    rect metal1 [expr {-$nf * $pitch / 2 + 145}] [expr {$top + 160}] [expr {$xg + 160}] [expr {$top + 390}]
    rect metal1 [expr {-$nf * $pitch / 2 + 145}] [expr {-$top - 390}] [expr {$xg + 160}] [expr {-$top - 160}]
  }
  square metal1 $xg $yg 160
  square via1 $xg $yg 130
  lappend straps G $xg [expr {$yg - 160}]

  # body on the ring
  set xb [lindex $ring 0]
  square metal1 $xb 0 160
  square mcon $xb 0 85
  square via1 $xb 0 130
  lappend straps B $xb -160

  select top cell
  set cells($name) [list [lmap v [box values] {expr {$v * 5}}] $straps]
  return $name
}

# ROWS AND CHANNELS
# Every row has a channel above it, one metal3 track per net. Straps go straight up from their via
# to their net's track, so within a row no two straps share an x. From the row up a channel holds
# the sensitive nets, the other nets that sit near VSS, the VSS track, and where any net rides on
# VDD, the VDD track and those nets. Rail tracks run the whole width. A shield track lies between
# any two neighbours of one side, on VSS below the rails and on VDD above them.
proc place {cell instance x y} {
  box values 0 0 0 0
  getcell $cell child 0 0 parent [expr {$x / 5}] [expr {$y / 5}]
  identify [string map {/ _} $instance]
}

proc by_track {a b} {
  set order [expr {[track_order $a] - [track_order $b]}]
  if {$order != 0} {return $order}
  return [string compare $a $b]
}

proc track_order {net} {
  global sensitive supply_side
  if {$net in $sensitive} {return 0}
  if {$net eq "VSS"} {return 2}
  if {$net eq "VDD"} {return 3}
  if {$net in $supply_side} {return 4}
  return 1
}

proc shield_rail {below above} {
  set low [track_order $below]
  set high [track_order $above]
  if {$low <= 1 && $high <= 1} {return VSS}
  if {$low == 4 && $high == 4} {return VDD}
  return ""
}

proc stack {nets y pitch} {
  set places {}
  set shields {}
  set previous ""
  set nets [lsort -command by_track $nets]

  # The first track of the VSS side gets a VSS shield below it, because the row or channel beneath
  # can be on VDD (p devices in their wells, or the VDD side of the channel below).
  if {$nets ne {} && [track_order [lindex $nets 0]] <= 1} {
    lappend shields VSS $y
    incr y $pitch
  }
  foreach net $nets {
    if {$previous ne "" && [set rail [shield_rail $previous $net]] ne ""} {
      lappend shields $rail $y
      incr y $pitch
    }
    dict set places $net $y
    incr y $pitch
    set previous $net
  }

  # The last track of the VDD side has no plane beyond its outer edge, and its fringe would reach
  # the substrate, so a VDD shield closes the side.
  if {$previous ne "" && [track_order $previous] == 4} {
    lappend shields VDD $y
    incr y $pitch
  }
  return [list $places $shields $y]
}

proc add_channel {straps right row_top} {
  global rows y_next track_pitch
  set nets [lsort -unique [list VSS {*}[lmap {net x y} $straps {set net}]]]
  if {[lsearch -exact [lmap net $nets {track_order $net}] 4] >= 0} {lappend nets VDD}
  lassign [stack $nets [expr {$row_top + 600 + $track_pitch / 2}] $track_pitch] tracks shields y
  set y_next [expr {$y + 600}]
  lappend rows [list $right $straps $tracks $shields]
}

proc add_row {entries {x 0} {shared 0}} {
  global y_next gap cells
  set straps {}
  set top $y_next
  foreach entry $entries {
    lassign $entry cell instance nets
    lassign $cells($cell) bbox terminals
    lassign $bbox x0 y0 x1 y1
    set ox [expr {$x - $x0}]
    set oy [expr {$y_next - $y0}]
    place $cell $instance $ox $oy
    foreach {terminal tx ty} $terminals {
      lappend straps [dict get $nets $terminal] [expr {$ox + $tx}] [expr {$oy + $ty}]
    }
    set x [expr {$x + $x1 - $x0 + $gap}]
    set top [expr {max($top, $y_next + $y1 - $y0)}]
  }
  if {$shared} {return [list $straps [expr {$x - $gap}] $top]}
  add_channel $straps [expr {$x - $gap}] $top
}

# BLOCK ROWS
# The table and the rows of a block become row entries: cell, instance and the core net of each
# terminal. A block net that is no port gets the block's name in front.
proc core_net {ports block net} {
  expr {[dict exists $ports $net] ? [dict get $ports $net] : "$block/$net"}
}

proc block_rows {block} {
  global olpf_devices olpf_rows olpf_ports
  set ports [dict create {*}$olpf_ports($block)]
  foreach line [split [string trim $olpf_devices($block)] \n] {
    lassign $line name type w l units nf
    set device($name) $line
    set placed($name) 0
  }
  set dummies 0
  set result {}
  foreach row $olpf_rows($block) {
    set entries {}
    foreach item $row {
      set name [string trimleft $item ~]
      lassign $device($name) name type w l units nf d g s b
      set cell [device_cell $type [format %g [expr {double($w) / ($units * $nf)}]] $l $nf]
      if {[string index $item 0] eq "~"} {
        set rail [expr {[string match n* $type] ? "VSS" : "VDD"}]
        set nets [dict create D $rail G $rail S $rail B $rail]
        set instance "$block/dummy[incr dummies]"
      } else {
        set nets {}
        foreach terminal {D G S B} net [list $d $g $s $b] {
          dict set nets $terminal [core_net $ports $block $net]
        }
        set instance $name
        if {$units > 1} {append instance "_[incr placed($name)]"} else {incr placed($name)}
      }
      lappend entries [list $cell $instance $nets]
    }
    lappend result $entries
  }
  foreach name [array names device] {
    if {$placed($name) != [lindex $device($name) 4]} {
      error "$block: $name is placed $placed($name) times for [lindex $device($name) 4] units"
    }
  }
  return $result
}

# SUPPLY SIDE
# A net rides on VDD if it is the gate of a pfet whose source does, or the source of a pfet whose
# gate does: the p bias and cascode lines, the p mirror gates and the middle nodes of p stacks. Such
# nets must keep their wiring capacitance on VDD, because any share to VSS moves their gate-source
# voltage with the supply. The switches are left out, since their gates carry logic levels.
proc find_supply_side {blocks} {
  global olpf_devices olpf_ports
  set pairs {}
  foreach block $blocks {
    set ports [dict create {*}$olpf_ports($block)]
    foreach line [split [string trim $olpf_devices($block)] \n] {
      lassign $line name type w l units nf d g s b
      if {[string match p* $type]} {
        lappend pairs [core_net $ports $block $g] [core_net $ports $block $s]
      }
    }
  }
  set side {VDD}
  set grown 1
  while {$grown} {
    set grown 0
    foreach {gate source} $pairs {
      foreach {from to} [list $source $gate $gate $source] {
        if {$from in $side && $to ni $side} {
          lappend side $to
          set grown 1
        }
      }
    }
  }
  return $side
}

# PASSIVE ROW
# The passive cells expose their pins on their bottom edge, so they take the top row over a channel
# of their own and their straps run down. A pin is brought to metal2 where it lies.
proc pin_via {layer x y} {
  switch -- $layer {
    metal2 - m2 {}
    metal3 - m3 {
      square metal3 $x $y 200
      square via2 $x $y 140
      rect metal2 [expr {$x - 140}] [expr {$y - 185}] [expr {$x + 140}] [expr {$y + 185}]
    }
    default {error "no via from a pin on $layer"}
  }
}

proc add_passive_row {{below {}}} {
  global olpf_passives olpf_pins y_next gap passive_bbox rows
  set x 0
  set placed {}
  lassign [expr {$below eq {} ? [list {} 0 $y_next] : $below}] row_straps row_right row_top
  set straps $row_straps
  foreach {instance cell pins} $olpf_passives {
    if {![info exists passive_bbox($cell)]} continue
    lassign $passive_bbox($cell) x0 y0 x1 y1
    lappend placed $instance $cell [expr {$x - $x0}] $y0 $pins
    foreach {pin net} $pins {
      lassign $olpf_pins($cell,$pin) layer px0 py0 px1 py1
      lappend straps $net [expr {$x - $x0 + round(500 * ($px0 + $px1) / 5) * 5}] 0
    }
    set x [expr {$x + $x1 - $x0 + $gap}]
  }
  if {$placed eq {}} return
  add_channel $straps [expr {max($x - $gap, $row_right)}] $row_top

  set straps $row_straps
  foreach {instance cell ox y0 pins} $placed {
    set oy [expr {$y_next - $y0}]
    place $cell $instance $ox $oy
    foreach {pin net} $pins {
      lassign $olpf_pins($cell,$pin) layer px0 py0 px1 py1
      set px [expr {$ox + round(500 * ($px0 + $px1) / 5) * 5}]
      set py [expr {$oy + round(500 * ($py0 + $py1) / 5) * 5}]
      pin_via $layer $px $py
      lappend straps $net $px $py
    }
  }
  lset rows end 1 $straps

  # Straps of two nets in one channel must not share an x, since each runs straight to its track.
  foreach {net x y} $straps {
    foreach {other ox oy} $straps {
      if {$net ne $other && abs($x - $ox) < 420} {error "passive channel: $net and $other straps meet at x = $x"}
    }
  }
}

# WIRING
# Tracks of a net found in more than one channel, and of every port, run to a metal2 spine column of
# their own, and the other tracks end at their last straps. The nets near VSS have their columns at
# the left, the sensitive ones next to the rows, and the nets that ride on VDD at the right, so no
# track of one side crosses a column of the other. Shield columns stand between columns as shield
# tracks do between tracks, and every shield track meets each column of its rail on its side.
# A metal1 plane on VDD lies under the VDD side of each channel and under the right spine, because
# the capacitance of those nets to the substrate would otherwise move them off the supply.
proc wire {ports} {
  global rows spine_pitch track_half strap_half
  set channels [dict create]
  set shield_ys [dict create VSS {} VDD {}]
  set reach 0
  set width 0
  foreach row $rows {
    lassign $row right straps tracks shields
    dict for {net y} $tracks {dict lappend channels $net $y}
    foreach {rail y} $shields {dict lappend shield_ys $rail $y}
    set reach [expr {max($reach, $right)}]
    if {[dict exists $tracks VDD]} {set width $reach}
  }
  set sides {{} {}}
  dict for {net ys} $channels {
    if {[llength $ys] > 1 || $net in [dict values $ports]} {
      lset sides [expr {[track_order $net] >= 3}] end+1 $net
    }
  }
  lassign [stack [lindex $sides 0] -2000 -$spine_pitch] column shield_columns x
  set left [expr {$x + $spine_pitch - 300}]
  set first [expr {$width + 2000}]
  lassign [stack [lindex $sides 1] $first $spine_pitch] right_columns right_shields x
  set far [expr {$x - $spine_pitch + 300}]
  set column [dict merge $column $right_columns]
  lappend shield_columns {*}$right_shields
  set ties [dict create VSS [dict get $column VSS] VDD [dict get $column VDD]]
  foreach {rail x} $shield_columns {dict lappend ties $rail $x}

  foreach row $rows {
    lassign $row right straps tracks shields
    dict for {net y} $tracks {
      set xs [lmap {n sx sy} $straps {if {$n ne $net} continue; set sx}]
      if {[dict exists $column $net]} {lappend xs [dict get $column $net]}
      if {$net in {VSS VDD}} {lappend xs 0 $right}
      rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 300}] [expr {$y - $track_half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 300}] [expr {$y + $track_half}]
    }
    foreach {rail y} $shields {
      lassign [expr {$rail eq "VSS" ? [list $left [expr {$right + 300}]] : [list -300 $far]}] x0 x1
      rect metal3 $x0 [expr {$y - $track_half}] $x1 [expr {$y + $track_half}]
      foreach x [dict get $ties $rail] {square via2 $x $y 140}
    }
    if {[dict exists $tracks VDD]} {
      set high [tcl::mathfunc::max {*}[dict values $tracks] {*}[lmap {rail y} $shields {set y}]]
      rect metal1 -300 [expr {[dict get $tracks VDD] - $track_half}] $far [expr {$high + 600}]
    }
    foreach {net sx sy} $straps {
      set y [dict get $tracks $net]
      rect metal2 [expr {$sx - $strap_half}] [expr {min($sy, $y - 185)}] [expr {$sx + $strap_half}] [expr {max($sy, $y + 185)}]
      rect metal2 [expr {$sx - 140}] [expr {$y - 185}] [expr {$sx + 140}] [expr {$y + 185}]
      square via2 $sx $y 140
    }
  }

  # spine and shield columns
  # The rail columns reach every shield track, which ties them to the shield columns.
  foreach rail {VSS VDD} {
    set ys [concat [dict get $channels $rail] [dict get $shield_ys $rail]]
    set bottom($rail) [expr {[tcl::mathfunc::min {*}$ys] - 1400}]
    set top($rail) [expr {[tcl::mathfunc::max {*}$ys] + 200}]
  }
  # The VDD plane's via sits 400 nm over its track, so the column covers it where the top channel has VDD.
  set top(VDD) [expr {$top(VDD) + 400}]
  dict for {net x} $column {
    set ys [dict get $channels $net]
    if {$net in {VSS VDD}} {
      rect metal2 [expr {$x - 200}] $bottom($net) [expr {$x + 200}] $top($net)
    } else {
      rect metal2 [expr {$x - 200}] [expr {[tcl::mathfunc::min {*}$ys] - 1400}] [expr {$x + 200}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 200}]
    }
    foreach y $ys {square via2 $x $y 140}
  }
  foreach {rail x} $shield_columns {rect metal2 [expr {$x - 200}] $bottom($rail) [expr {$x + 200}] $top($rail)}

  # VDD plane under the right spine
  rect metal1 [expr {$first - 600}] $bottom(VDD) $far $top(VDD)
  foreach y [dict get $channels VDD] {square via1 $first [expr {$y + 400}] 130}

  # port labels at the foot of each column
  set index 0
  foreach {port net} $ports {
    set x [dict get $column $net]
    set low [expr {[tcl::mathfunc::min {*}[dict get $channels $net]] - 1400}]
    rect metal2 [expr {$x - 200}] $low [expr {$x + 200}] [expr {$low + 400}]
    label $port c metal2
    port make [incr index]
  }
}

# ASSEMBLY
if {$olpf_top eq "olpf_core"} {
  foreach script {layout/olpf_bank_rz.tcl layout/olpf_r1.tcl} {
    if {[file exists $script]} {source $script}
  }
  foreach {instance cell pins} $olpf_passives {
    if {[info exists olpf_pins($cell,[lindex $pins 0])]} {
      load $cell
      select top cell
      set passive_bbox($cell) [lmap v [box values] {expr {$v * 5}}]
    }
  }
  set blocks {olpf_bank_switches olpf_ota olpf_ccii}
} else {
  set blocks [list $olpf_top]
  set olpf_ports($olpf_top) [concat {*}[lmap {port net} $olpf_ports($olpf_top) {list $port $port}]]
}

set block_entries {}
foreach block $blocks {lappend block_entries {*}[block_rows $block]}
if {$olpf_top eq "olpf_core"} {set switch_entries [lindex [block_rows olpf_r1_trim] 0]}
set supply_side [find_supply_side [lsearch -all -inline -not $blocks olpf_bank_switches]]

load $olpf_top -silent
set rows {}
set y_next 0

foreach entries $block_entries {add_row $entries}
# R1's switches sit in one row past the right end of the passive row, so no strap of theirs meets a
# passive pin, and they share the passive row's channel, which keeps the string's nodes off the spine.
if {$olpf_top eq "olpf_core"} {
  set r1_switch_x 0
  foreach {instance cell pins} $olpf_passives {
    if {[info exists passive_bbox($cell)]} {
      lassign $passive_bbox($cell) x0 y0 x1 y1
      set r1_switch_x [expr {$r1_switch_x + $x1 - $x0 + $gap}]
    }
  }
  set switch_row [add_row $switch_entries $r1_switch_x 1]
}

# The C_L array and R1 take the top row. Without their scripts the row stays empty, and the nets
# of their pins (VC, G0 to G2, VMID, X, VOUT) end on the spine.
if {$olpf_top eq "olpf_core"} {add_passive_row $switch_row}
wire $olpf_ports($olpf_top)

file mkdir build/layout
select top cell
gds write build/layout/$olpf_top.gds
quit -noprompt
