* KOMRA top level
.subckt komra inp inn outp outn hg vcmi iref vcc gnd
Xcore inp inn colp coln tail hg vcc gnd komra_core
Xout colp coln outp outn ccm lssink regsink regsink vcc gnd komra_output
Xbias iref steer tail outp outn otatail lssink regsink vcc gnd komra_bias
Xcmfb colp coln vcmi ccm steer otatail vcc gnd komra_cmfb
.ends komra
