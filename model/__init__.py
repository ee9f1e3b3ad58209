"""Behavioural model of the FDDTA ladder"""
