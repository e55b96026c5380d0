"""scant-margin: ASAP7 Liberty models carrying BTI ageing and supply droop together, proved against ngspice."""
