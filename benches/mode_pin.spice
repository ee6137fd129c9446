* static mode pin and its complement through 100 ohm, as the clocks; the including deck sets
* fast = 0 for the 2 MS/s mode and fast = 1 for the 4 MS/s mode
vfast sfast 0 {vdd*fast}
vfastb sfastb 0 {vdd*(1-fast)}
rfast sfast fast 100
rfastb sfastb fastb 100
