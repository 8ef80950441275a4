title
.control
print a b_us
  print c tran1.d
* print x
printed = 1
.endc
