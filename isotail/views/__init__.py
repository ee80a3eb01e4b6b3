"""Views written from a drawn cell."""
