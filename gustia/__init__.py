"""Measurements of the gustia optical-receiver front end."""
