=========================
zap-column design notes
=========================

Each design failure met while building the column is kept here with its cause
and its fix.

1 Measurement code
==================

1.1 Trim reader accepted a NaN current
--------------------------------------

The trim reader's garbled-input test failed on its first run, because Tcl's
``string is double`` accepts ``nan``, so a failed ngspice measure would have
been read as a current. The reader now accepts only a plain decimal or
exponent number.
