* cross-coupled low-side pair of the full-wave rectifier
.subckt rect_nmos vinp vinn vss
* 60 um each: about 35 ohm at a 2.1 V gate, a fifth of the loop resistance
* junction areas from the kit model's formula for an even finger count, with
* finger width wf = w/ng, outer diffusion z1 = 0.34u and inner z2 = 0.38u as the pcell
* draws them: as = wf (2 z1 + (ng-2)/2 z2), ad = wf z2 ng/2,
* ps = 2 (wf (ng/2 + 1) + 2 z1 + (ng-2)/2 z2), pd = (wf + z2) ng
xm1 vinp vinn vss vss sg13_hv_nmos w=60u l=0.45u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xm2 vinn vinp vss vss sg13_hv_nmos w=60u l=0.45u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
* estimated wire load
xcw_vinp vinp vss cparasitic c=20f
xcw_vinn vinn vss cparasitic c=20f
.ends rect_nmos
