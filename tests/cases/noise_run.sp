* Noise grouping case, deck with the top level
.include cells.spice
.subckt komra inp inn outp outn hg vcmi iref vcc gnd
Xcore inp inn colp coln tail hg vcc gnd komra_core
Xout colp coln outp outn vcmi lssink regsink regsink vcc gnd komra_output
Xbias iref steer tail outp outn otatail lssink regsink vcc gnd komra_bias
Xcmfb colp coln vcmi steer otatail vcc gnd komra_cmfb
.ends komra
RSP sp inp 50 noisy=0
RSN sn inn 50 noisy=0
XDUT inp inn outp outn hg vcmi iref vcc 0 komra
.control
set num_threads=1
noise v(outp, outn) vsd lin 1 5g 5g 1
setplot noise1
print all > noise_parts.txt
.endc
.end
