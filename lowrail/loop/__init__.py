"""Closed-loop bench runs"""
