FO4 stand-in deck
.end
