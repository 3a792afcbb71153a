.subckt loop a b
XL a b loop
.ends loop
