.subckt comparator irep so vaux
xpm0 sm0 irep vaux vaux pfet w=50 l=1
xpm1 sm1 irep vaux vaux pfet w=50 l=1
xpm2 sm2 irep vaux vaux pfet w=25 l=1
xpmo so irep vaux vaux pfet w=25 l=1
.ends comparator
