"""ASAP7 Liberty models with ageing and droop."""
