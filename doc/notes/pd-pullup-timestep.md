# Time step too small with the output pull-ups in the pd bench

The pd bench reads READY and DOUT in power-down with 1 nA pulled into each. With the pull-ups as ideal 1 nA sources from their own supply, which ramped with VDD, `signoff sim signoff/darvox.toml pd --corner slow` stopped on a time step too small at 75 ns, in the supply ramp, with ngspice naming the node refp. The run at fast passed.

signoff's generated deck at slow was rerun to 0.3 us in ngspice, outside signoff. Without the pull-ups it passed. With them as resistors of VDD/1 nA to the same ramped supply it stopped at 75 ns again, and with that supply at VDD from the start it passed. The bench now takes the resistors to a supply that is up from the start, as the accelerator's supply can be. The cause inside ngspice was not traced.
