.param ftone=2.7meg
