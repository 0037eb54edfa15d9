# Charge from the falling INJ edge

When INJ fell, MSW pushed its channel and overlap charge into the plate, which dipped by 13 mV and put about 1.3 fC of the event sign into IN. The bias scaler took this for an event. A half-size dummy NMOS on the inverted INJ now takes the charge back, and the dip is down to 6 mV. The scaler still fires on the return (see the status of the bias scaler), so this is not closed.
