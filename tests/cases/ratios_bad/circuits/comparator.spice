.subckt comparator irep so vaux
xpm0 sm0 irep vaux vaux pfet w=50 l=1
.ends comparator
