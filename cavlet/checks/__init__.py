"""Checks that cavlet runs on its own layouts."""
