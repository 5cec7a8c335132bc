"""Measurement code of the SuccessiveRampCapMeter front end."""
