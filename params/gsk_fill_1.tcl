topology fill
drive 1

# the narrowest cell whose TopMetal1 rails pass TM1.a alone
sites 4
