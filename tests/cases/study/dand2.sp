Domino AND2 stand-in deck
.end
