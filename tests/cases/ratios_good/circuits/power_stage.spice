.subckt power_stage gp gn vss
xcsp dp gp vss vss nfet w=240 l=0.15
xcsn dn gn vss vss nfet w=240 l=0.15
xrcs rs gp vss vss nfet w=80 l=0.15
xcsq dq gp vss vss nfet w=1000 l=0.15
.ends power_stage
