"""ragtempsense: build tools, measurements and the temperature back end."""
