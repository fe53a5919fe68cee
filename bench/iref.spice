* REFERENCE CURRENT
* A PMOS mirror from its own supply, as the ADC's reference would feed IREF. Its compliance ends
* at that supply, which keeps the pin in range while ngspice steps to the operating point.
VREFSUP refsup 0 {vdd}
IREFIN refd 0 10u
XREFD refd refd refsup refsup sg13_hv_pmos w=4u l=4u
XREFO iref refd refsup refsup sg13_hv_pmos w=4u l=4u
