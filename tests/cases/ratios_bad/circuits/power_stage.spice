.subckt power_stage gp gn vss
xcsp dp gp vss vss nfet w=300 l=0.15
xcsn dn gn vss vss nfet l=0.15
xrcs rs gp vss vss nfet w=150 l=0.15
.ends power_stage
