"""IBIS and switching time coefficient models of standard cells."""
