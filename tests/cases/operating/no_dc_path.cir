operating point with no DC path
* -----------------------------------------------------------------------------
* no_dc_path.cir
* A current into a lone capacitor, which has no DC solution
* -----------------------------------------------------------------------------
* Newton, gmin and source stepping all fail here, so ngspice runs its
* transient fallback and notes it in the log.
I1    0 1 1
C1    1 0 1n
.control
op
echo "v1 is read from the operating point"
print v(1)
.endc
.end
